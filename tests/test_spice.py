import pytest

from hull_chime import spice
from hull_chime.spice import SpiceError

DECK = "* deck\n.end\n"


@pytest.fixture
def kit(tmp_path, monkeypatch):
    root = tmp_path / "pdk"
    init = root / spice.PDK / "libs.tech" / "ngspice"
    init.mkdir(parents=True)
    (init / ".spiceinit").write_text("set ngbehavior=hsa\n")
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


def fake_program(tmp_path, body):
    program = tmp_path / "fake_ngspice"
    program.write_text("#!/bin/sh\n" + body)
    program.chmod(0o755)
    return str(program)


def test_a_clean_run_returns_its_log(tmp_path, kit):
    program = fake_program(tmp_path, 'echo "PDK is $PDK"\necho 1 > out.txt\n')
    log = spice.run_ngspice(tmp_path / "run", "deck", DECK, ["out.txt"], program)
    assert "PDK is ihp-sg13g2" in log
    assert (tmp_path / "run" / ".spiceinit").is_file()
    assert (tmp_path / "run" / "deck.sp").read_text() == DECK
    assert (tmp_path / "run" / "deck.log").read_text() == log


@pytest.mark.parametrize("body", [
    "exit 1\n",
    "echo 'Error: unknown subckt: xdco'\n",
    "echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-09'\n",
    "echo 'Simulation interrupted due to error!'\n",
    "echo done\n",
])
def test_a_failed_run_fails(tmp_path, kit, body):
    with pytest.raises(SpiceError):
        spice.run_ngspice(tmp_path / "run", "deck", DECK, ["out.txt"], fake_program(tmp_path, body))


def test_a_stale_output_does_not_count(tmp_path, kit):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "out.txt").write_text("from an earlier run\n")
    with pytest.raises(SpiceError, match="out.txt"):
        spice.run_ngspice(tmp_path / "run", "deck", DECK, ["out.txt"], fake_program(tmp_path, "true\n"))


def test_missing_kit_or_program_fails(tmp_path, kit, monkeypatch):
    with pytest.raises(SpiceError):
        spice.run_ngspice(tmp_path / "run", "deck", DECK, [], str(tmp_path / "no_program"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpiceError):
        spice.run_ngspice(tmp_path / "run", "deck", DECK, [], fake_program(tmp_path, "true\n"))
