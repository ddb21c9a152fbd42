"""The circuit fault's patch still applies and changes one device."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PUMP_FAULT = ROOT / "tests" / "faults" / "pump_topp_leg.patch"


def test_pump_fault_changes_xmnb_alone(tmp_path):
    shutil.copytree(ROOT / "spice", tmp_path / "spice")
    result = subprocess.run(["patch", "-p1", "-i", str(PUMP_FAULT)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    changed = []
    for path in sorted((ROOT / "spice").glob("*.spice")):
        old = path.read_text().splitlines()
        new = (tmp_path / "spice" / path.name).read_text().splitlines()
        assert len(old) == len(new), path.name
        changed += [(path.name, a, b) for a, b in zip(old, new) if a != b]

    assert len(changed) == 1, changed
    name, before, after = changed[0]
    assert name == "tdc_pump.spice"
    assert before.split()[:6] == after.split()[:6] == ["xmnb", "vbp", "VB_PUMP", "VSS", "VSS", "sg13_lv_nmos"]
    assert "ng=2" in before and "ng=1" in after
