"""ngspice in batch mode on the kit, one deck a run."""

import os
import re
import shutil
import subprocess
from pathlib import Path

PDK = "ihp-sg13g2"
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation interrupted", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def run_ngspice(folder, name, deck, outputs, program="ngspice"):
    """Run one deck in folder with the kit's .spiceinit and return its log.

    A non-zero exit, an error line in the log or a missing output fails. There is no time
    limit, because a slow run is still a run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PDK / "libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise SpiceError(f"kit .spiceinit not found at {spiceinit}")
    shutil.copy(spiceinit, folder / ".spiceinit")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, PDK=PDK)
    try:
        process = subprocess.run([program, "-b", f"{name}.sp"], cwd=folder, env=environment,
                                 capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise SpiceError(f"{name}: {program} did not start ({error})") from None
    log = process.stdout + process.stderr
    (folder / f"{name}.log").write_text(log)
    if process.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {process.returncode}\n{log[-2000:]}")
    errors = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise SpiceError(f"{name}: {errors[0].strip()} (see {folder / (name + '.log')})")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise SpiceError(f"{name}: ngspice wrote no {', '.join(missing)} in {folder}\n{log[-2000:]}")
    return log
