import io
import math

import numpy as np
import pytest

from hull_chime import bench_count

VDD = 1.14


def square(t, period, delay=0.0):
    """Rail-to-rail square wave, rising at delay + k * period."""
    return VDD * ((np.mod(t - delay, period) / period) < 0.5)


def run(f_ring, div2_period=None, q0_period=None, stop=8e-9, points=50):
    t = np.arange(0, stop, 1 / (points * f_ring))
    wave = 0.15 * np.sin(2 * math.pi * f_ring * t)
    div2_period = 2 / f_ring if div2_period is None else div2_period
    q0_period = 4 / f_ring if q0_period is None else q0_period
    return {"time": t, "v(vdd)": np.full(t.size, VDD), "v(outp)": 1.45 + wave, "v(outn)": 1.45 - wave,
            "v(ckv)": square(t, 1 / f_ring), "v(div2)": square(t, div2_period, 3e-12),
            "v(q0)": square(t, q0_period, 5e-12)}


# one run

def test_a_counter_that_divides_right_follows():
    ring, following, failing = bench_count.count_follows(run(3.83e9))
    assert ring == pytest.approx(3.83e9, rel=1e-3)
    assert len(following) == 2 and not failing


def test_a_divider_that_divides_by_three_or_four_does_not_follow():
    f = 3.45e9
    for data, name in ((run(f, div2_period=3 / f), "v(div2)"), (run(f, div2_period=4 / f, q0_period=8 / f), "v(div2)"),
                       (run(f, q0_period=8 / f), "v(q0)")):
        _, _, failing = bench_count.count_follows(data)
        assert any(item.startswith(name) for item in failing)


def test_one_dropped_edge_is_caught():
    f = 3.3e9
    data = run(f)
    t = data["time"]
    # DIV2 holds one extra ring period near 5 ns, so one of its edges comes a period late
    late = t > 5e-9
    data["v(div2)"] = np.where(late, square(t - 1 / f, 2 / f, 3e-12), data["v(div2)"])
    _, _, failing = bench_count.count_follows(data)
    assert any(item.startswith("v(div2)") for item in failing)


def test_a_dead_divider_does_not_follow_and_a_stopped_ring_fails():
    data = run(3.8e9)
    data["v(div2)"] = np.zeros(data["time"].size)
    _, _, failing = bench_count.count_follows(data)
    assert "v(div2) 0 edges" in failing
    stopped = run(3.8e9)
    stopped["v(outp)"] = stopped["v(outn)"] = np.full(stopped["time"].size, 1.45)
    with pytest.raises(ValueError):
        bench_count.count_follows(stopped)


def test_edges_before_the_divider_settles_are_not_read():
    f = 3.0e9
    data = run(f)
    t = data["time"]
    # a start-up transient in the first 2 ns, where Q0 toggles at the wrong rate
    data["v(q0)"] = np.where(t < bench_count.SETTLED_S, square(t, 1.3 / f), data["v(q0)"])
    _, following, failing = bench_count.count_follows(data)
    assert not failing and len(following) == 2


def test_a_missing_column_fails():
    data = run(3.2e9)
    del data["v(q0)"]
    with pytest.raises(KeyError):
        bench_count.count_follows(data)


# the band search

def table(band, fine, step=0.07e9, span=0.12e9):
    return 2.0e9 + step * band + (fine - 128) / 255 * span


def test_search_path_for_n_32_on_a_known_table():
    path = bench_count.search_codes(table, 32)
    assert path == [(16, 128), (24, 128), (20, 128), (18, 128), (17, 128), (17, 0), (17, 255)]


@pytest.mark.parametrize("shift, nearest", [(0.01e9, 18), (-0.01e9, 17)])
def test_the_nearer_of_the_last_kept_and_rejected_band_is_counted(shift, nearest):
    # band 17 sits 30 MHz below the target and band 18 40 MHz above, then the other way round
    def frequency(band, fine):
        base = {17: 3.17e9, 18: 3.24e9}.get(band, table(band, 128))
        return base - shift * (band == 17) - shift * (band == 18) + (fine - 128) / 255 * 0.12e9

    path = bench_count.search_codes(frequency, 32)
    assert path[5] == (nearest, 0)


def test_the_search_steps_once_toward_a_target_outside_the_band():
    # every band's fine range is 4 MHz around its mid code, so 3.2 GHz falls between 17 and 18
    def frequency(band, fine):
        return 2.0e9 + 0.07e9 * band + (fine - 128) / 255 * 0.004e9

    path = bench_count.search_codes(frequency, 32)
    assert path[4:] == [(17, 128), (17, 0), (17, 255), (18, 0)]


def test_a_target_above_the_top_band_ends():
    path = bench_count.search_codes(lambda band, fine: table(band, fine, step=0.03e9), 32)
    assert path[:5] == [(16, 128), (24, 128), (28, 128), (30, 128), (31, 128)]
    assert path[-1] == (31, 255)


def test_report_counts_the_codes_that_do_not_follow():
    class Runs:
        results = {(16, 128): (3.06e9, ["v(div2) +0.1 %"], []), (24, 128): (3.82e9, [], ["v(div2) 0 edges"]),
                   (20, 128): (3.45e9, [], ["v(q0) -30 %"])}

    out = io.StringIO()
    figures = bench_count.report(Runs(), {32: [(16, 128), (24, 128), (20, 128)], 24: [(16, 128)]}, out)
    assert figures == {"count_error": 2, "codes": 3, "top_ghz": pytest.approx(3.82)}
    assert "path for N 32: 16/128 24/128 20/128" in out.getvalue()
