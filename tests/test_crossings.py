import os

import pytest

from hull_chime import crossings


def write_run(folder, bench, crossing, run_log="", post_log="", status=0, suffix=""):
    run = folder / f"{bench}.{crossing}" / "spec" / bench / (crossing + suffix)
    run.mkdir(parents=True)
    (run / "run.sp").write_text("* deck\n")
    (run / "run.log").write_text(run_log)
    if post_log:
        (run / "post.log").write_text(post_log)
    log = folder / f"{bench}.{crossing}.log"
    log.write_text(f"{bench} {crossing}: ...\nexit = {status}\n")
    os.utime(run / "run.sp", (1000, 1000))
    os.utime(run / "run.log", (1000 + 90, 1000 + 90))
    if post_log:
        os.utime(run / "post.log", (1000 + 60, 1000 + 60))


# figures

def test_figures_keep_echo_and_drop_meas_lines():
    text = ("start_us            =  1.146788e-06\n"
            "ib_cml_ua           =  1.217530e-05 from=  4.000000e-06 to=  4.901000e-06\n"
            "start_us = 1.14679\n"
            "ib_cml_ua = 12.1753\n"
            "band  f_fine0_ghz  f_fine255_ghz\n")
    assert crossings.read_figures(text) == {"start_us": 1.14679, "ib_cml_ua": 12.1753}


def test_figure_printed_twice_with_two_values_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.read_figures("step_ps = 5.2\nstep_ps = 6.7\n")


def test_garbled_figure_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.read_figures("step_ps = 5.2ps\n")


def test_settings_from_the_folder_name():
    assert crossings.setting("_ftop_4310000000.0") == "ftop = 4.31e+09"
    assert crossings.setting("_vg0_0.59413") == "vg0 = 0.59413"
    assert crossings.setting("") == ""


# judgement

def test_lone_maximum():
    check = crossings.Check("tdc", "step_ps", maximum=6)
    assert crossings.judge(check, {"step_ps": 5.19}) == ("pass", "5.19")
    assert crossings.judge(check, {"step_ps": 12.0})[0] == "fail"


def test_lone_minimum():
    check = crossings.Check("tdc", "range_ps", minimum=500)
    assert crossings.judge(check, {"range_ps": 540})[0] == "pass"
    assert crossings.judge(check, {"range_ps": 270})[0] == "fail"


def test_window_fails_on_both_sides():
    check = crossings.Check("clock", "duty_pct", minimum=45, maximum=55)
    assert crossings.judge(check, {"duty_pct": 50.1})[0] == "pass"
    assert crossings.judge(check, {"duty_pct": 40.0})[0] == "fail"
    assert crossings.judge(check, {"duty_pct": 60.0})[0] == "fail"


def test_figure_without_bound_is_shown_but_must_exist():
    check = crossings.Check("bias", "ib_dco_ua")
    assert crossings.judge(check, {"ib_dco_ua": 12.52}) == ("shown", "12.52")
    assert crossings.judge(check, {})[0] == "fail"


def test_missing_or_nan_figure_fails():
    check = crossings.Check("tdc", "step_ps", maximum=6)
    assert crossings.judge(check, {}) == ("fail", "missing")
    assert crossings.judge(check, {"step_ps": float("nan")}) == ("fail", "missing")


def test_reenabled_current_against_its_first_value():
    check = crossings.Check("bias", "reenabled_ib_cml_ua")
    assert crossings.judge(check, {"reenabled_ib_cml_ua": 12.2, "ib_cml_ua": 12.2})[0] == "pass"
    assert crossings.judge(check, {"reenabled_ib_cml_ua": 6.1, "ib_cml_ua": 12.2})[0] == "fail"
    assert crossings.judge(check, {"reenabled_ib_cml_ua": 24.4, "ib_cml_ua": 12.2})[0] == "fail"
    assert crossings.judge(check, {"reenabled_ib_cml_ua": 12.2})[0] == "fail"


# limits from the configurations

def test_rows_come_from_the_configurations():
    listed = {(check.bench, check.figure): check for check in crossings.checks()}
    assert listed[("dco", "fmin_ghz")].maximum == 2.4
    assert listed[("dco", "fmax_ghz")].minimum == 3.2
    assert listed[("tdc", "step_ps")].maximum == 6
    assert listed[("front_end", "range_ps")].minimum == 500
    assert listed[("capture", "count_error")].maximum == 0
    assert listed[("count", "count_error")].maximum == 0


def test_missing_row_fails(tmp_path):
    for name in crossings.ROW_FILES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("")
    with pytest.raises(crossings.CrossingError):
        crossings.checks(tmp_path)


# runs

def test_run_read_with_post_figures_and_time(tmp_path):
    write_run(tmp_path, "tdc", "slow_cold", run_log="power_tdc_mw = 0.81\n", post_log="step_ps = 6.7\n")
    run = crossings.read_run(tmp_path, "tdc", "slow_cold")
    assert run["exit"] == 0 and run["error"] == ""
    assert run["figures"] == {"power_tdc_mw": 0.81, "step_ps": 6.7}
    assert run["minutes"] == pytest.approx(1.5)


def test_command_bench_figures_are_read_from_its_log(tmp_path):
    write_run(tmp_path, "count", "slow_bcs", run_log="")
    run_folder = tmp_path / "count.slow_bcs" / "spec" / "count" / "slow_bcs"
    (run_folder / "command.log").write_text("band  fine  ring_ghz\ncount_error = 1\ntop_ghz = 3.9\n")
    run = crossings.read_run(tmp_path, "count", "slow_bcs")
    assert run["figures"] == {"count_error": 1, "top_ghz": 3.9}
    _, failures = crossings.results(tmp_path)
    assert [item[2] for item in failures if item[:2] == ("count", "slow_bcs")] == ["count_error"]


def test_run_with_a_setting_is_found(tmp_path):
    write_run(tmp_path, "capture", "fast_hot", post_log="count_error = 0\n", suffix="_ftop_5.31e9")
    run = crossings.read_run(tmp_path, "capture", "fast_hot")
    assert run["figures"] == {"count_error": 0}
    assert run["setting"] == "ftop = 5.31e+09"


def test_failed_or_missing_run_fails_every_figure(tmp_path):
    write_run(tmp_path, "capture", "fast_hot", post_log="count_error = 0\npulse_max_ps = 475\n", status=1)
    benches, failures = crossings.results(tmp_path)
    failed = {(bench, crossing, figure) for bench, crossing, figure, _, _ in failures}
    assert ("capture", "fast_hot", "count_error") in failed
    assert ("capture", "fast_hot", "pulse_max_ps") in failed
    assert ("dco", "slow_cold", "fmin_ghz") in failed
    assert "not run" in crossings.render(benches, failures)


def test_passing_run_is_not_listed(tmp_path):
    write_run(tmp_path, "capture", "slow_bcs", post_log="count_error = 0\npulse_max_ps = 530\n")
    _, failures = crossings.results(tmp_path)
    assert not [item for item in failures if item[:2] == ("capture", "slow_bcs")]
    write_run(tmp_path, "capture", "fast_wcs", post_log="count_error = 2\npulse_max_ps = 530\n")
    _, failures = crossings.results(tmp_path)
    assert [item[2] for item in failures if item[:2] == ("capture", "fast_wcs")] == ["count_error"]
