import shutil
from pathlib import Path

import pytest

from hull_chime import logic_bench
from hull_chime.logic_bench import BenchError, output_ports, read_records, read_results, tally

CASES = Path(__file__).parent / "cases" / "logic_bench"
MIXED = ("cold_start_tt", "gear_change", "latency", "reset_unknowns")


def mixed():
    return read_results(CASES / "results_mixed.xml"), read_records(CASES / "records_mixed.jsonl")


# tally

def test_failed_checks_and_a_crash_are_counted():
    results, records = mixed()
    result = tally(results, records, MIXED)
    # two failed checks in gear_change, and latency stopped with no failed check
    assert result.failures == 3
    assert result.reset_unknowns == 3
    assert "case cold_start_tt: pass, 2 checks" in result.lines
    assert "case gear_change: fail, 2 of 3 checks" in result.lines
    assert any(line.startswith("case latency: fail, stopped after 1 checks") for line in result.lines)
    assert "latency: stopped" in result.misses


def test_case_order_does_not_change_the_count():
    results, records = mixed()
    forward = tally(results, records, MIXED)
    backward = tally(results, list(reversed(records)), tuple(reversed(MIXED)))
    assert (forward.failures, forward.reset_unknowns) == (backward.failures, backward.reset_unknowns)


def test_all_passing_gives_zero():
    results = {"cold_start_tt": ("pass", ""), "reset_unknowns": ("pass", "")}
    records = [{"case": "cold_start_tt", "check": "lock", "passed": True, "detail": ""},
               {"case": "reset_unknowns", "figure": "unknown_bits", "value": 0}]
    result = tally(results, records, ("cold_start_tt", "reset_unknowns"))
    assert (result.failures, result.reset_unknowns) == (0, 0)


def test_a_case_with_no_checks_is_a_failure():
    results = {"cold_start_tt": ("pass", "")}
    assert tally(results, [], ("cold_start_tt",), None).failures == 1


def test_missing_case_stops_the_bench():
    results, records = mixed()
    del results["gear_change"]
    with pytest.raises(BenchError, match="did not run"):
        tally(results, records, MIXED)


def test_reset_test_without_its_figure_stops_the_bench():
    results, records = mixed()
    records = [record for record in records if record.get("figure") != "unknown_bits"]
    with pytest.raises(BenchError, match="reset"):
        tally(results, records, MIXED)
    results, records = mixed()
    results["reset_unknowns"] = ("fail", "crashed")
    with pytest.raises(BenchError, match="reset"):
        tally(results, records, MIXED)


def test_skipped_and_stray_cases_stop_the_bench():
    results, records = mixed()
    results["latency"] = ("skipped", "")
    with pytest.raises(BenchError, match="skipped"):
        tally(results, records, MIXED)
    results, records = mixed()
    records.append({"case": "nokit_case", "check": "x", "passed": True, "detail": ""})
    with pytest.raises(BenchError, match="unknown cases"):
        tally(results, records, MIXED)


# files

def test_garbled_or_missing_files_fail(tmp_path):
    with pytest.raises(BenchError, match="unparsed"):
        read_records(CASES / "records_garbled.jsonl")
    with pytest.raises(BenchError):
        read_records(tmp_path / "absent.jsonl")
    broken = tmp_path / "results.xml"
    broken.write_text((CASES / "results_mixed.xml").read_text()[:300])
    with pytest.raises(BenchError):
        read_results(broken)
    with pytest.raises(BenchError):
        read_results(tmp_path / "absent.xml")
    no_result = tmp_path / "records.jsonl"
    no_result.write_text('{"case": "latency", "check": "x", "passed": "yes"}\n')
    with pytest.raises(BenchError, match="without a result"):
        read_records(no_result)


def test_results_read_pass_and_fail():
    results, _ = mixed()
    assert results["cold_start_tt"] == ("pass", "")
    assert results["gear_change"][0] == "fail"
    assert results["latency"] == ("fail", "Test timed out")


# ports

def test_output_ports_from_the_header():
    assert output_ports(CASES / "top_ports.sv") == ["band", "ready", "valid", "error_value"]


def test_output_ports_of_the_logic_top():
    ports = output_ports(logic_bench.ROOT / "rtl" / "hull_chime_logic.sv")
    assert {"band", "fine", "locked", "error", "register_read_data"} <= set(ports)
    assert "code" not in ports and "ref_clock" not in ports


def test_output_ports_refuse_a_garbled_header(tmp_path):
    source = tmp_path / "bad.sv"
    source.write_text("module bad (clock, output logic y);\nendmodule\n")
    with pytest.raises(BenchError, match="no direction"):
        output_ports(source)
    source.write_text("// nothing here\n")
    with pytest.raises(BenchError, match="no module header"):
        output_ports(source)
    with pytest.raises(BenchError):
        output_ports(tmp_path / "absent.sv")


# the bench itself

def test_bench_fails_without_its_simulator(monkeypatch, tmp_path, capsys):
    real_which = shutil.which
    monkeypatch.setattr(logic_bench.shutil, "which",
                        lambda tool: None if tool == "vvp" else real_which(tool))
    assert logic_bench.main(["--work", str(tmp_path)]) != 0
    output = capsys.readouterr()
    assert "vvp is not installed" in output.err
    assert "failures =" not in output.out


def test_bench_refuses_an_unknown_case(tmp_path):
    assert logic_bench.main(["--work", str(tmp_path), "--case", "nokit"]) != 0


def test_bench_fails_when_a_case_crashes(monkeypatch, tmp_path, capsys):
    """A broken copy of the cases module must stop the bench, not print a count."""
    broken = tmp_path / "bench"
    shutil.copytree(logic_bench.BENCH, broken)
    (broken / "logic_cases.py").write_text("raise ImportError('deliberately broken copy')\n")
    monkeypatch.setattr(logic_bench, "BENCH", broken)
    code = logic_bench.main(["--work", str(tmp_path / "work"), "--case", "reset_unknowns"])
    output = capsys.readouterr()
    assert code != 0
    assert "reset_unknowns =" not in output.out


# measurements of the cases

class LinearPlant:
    """Band b, code c: 3 GHz + b * 50 MHz + c * 0.5 MHz, with a slope of 1 MHz above code 200."""

    def frequency_hz(self, band, fine):
        return 3e9 + band * 50e6 + min(fine, 200) * 0.5e6 + max(fine - 200, 0) * 1e6


def test_secant_over_64_codes():
    plant = LinearPlant()
    assert logic_bench.secant_hz_per_code(plant, 3, 100) == pytest.approx(0.5e6)
    # kept inside the code range at both ends
    assert logic_bench.secant_hz_per_code(plant, 3, 10) == pytest.approx(0.5e6)
    # codes 191 to 255: 9 codes at 0.5 MHz and 55 at 1 MHz
    assert logic_bench.secant_hz_per_code(plant, 3, 250) == pytest.approx(59.5e6 / 64)


def test_loop_gain_factor_in_both_directions():
    assert logic_bench.loop_gain_factor(0.46e6, 0.46e6, 0.016, 0.016) == pytest.approx(1.0)
    # a K_DCO read twice too high halves the loop gain, twice too low doubles it
    assert logic_bench.loop_gain_factor(0.46e6, 0.92e6, 0.016, 0.016) == pytest.approx(0.5)
    assert logic_bench.loop_gain_factor(0.92e6, 0.46e6, 0.016, 0.016) == pytest.approx(2.0)
    # a g learnt too high raises the detector gain
    assert logic_bench.loop_gain_factor(0.46e6, 0.46e6, 0.032, 0.016) == pytest.approx(2.0)
    assert logic_bench.loop_gain_factor(0.46e6, 0.46e6, 0.0, 0.016) == 0.0
    assert logic_bench.loop_gain_factor(0.46e6, 0.0, 0.016, 0.016) == float("inf")
    assert logic_bench.loop_gain_factor(0.46e6, -0.46e6, 0.016, 0.016) == float("inf")


def test_gate_position():
    frequency = 3.2e9
    blanking = 125e-12
    pulses = [blanking + 0.25 / frequency, blanking + 0.75 / frequency, None]
    assert logic_bench.gate_position(pulses, blanking, frequency) == pytest.approx(0.5)
    assert logic_bench.gate_position([blanking + 0.9 / frequency], blanking, frequency) == \
        pytest.approx(0.9)
    assert logic_bench.gate_position([None], blanking, frequency) is None


def test_latency_from_two_runs():
    reference = [100, 101, 101, 102, 102, 102, 103, 103]
    later = [100, 101, 101, 102, 102, 104, 105, 105]
    assert logic_bench.latency_cycles(reference, later, 3) == 2
    assert logic_bench.latency_cycles(reference, later, 4) == 1
    assert logic_bench.latency_cycles(reference, list(reference), 3) is None
    with pytest.raises(BenchError, match="before the step"):
        logic_bench.latency_cycles(reference, later, 6)
    with pytest.raises(BenchError, match="length"):
        logic_bench.latency_cycles(reference, later[:-1], 3)
