import dataclasses
import json

import numpy as np
import pytest

from hull_chime import bench_model, cold_start
from hull_chime.cold_start import ColdStartError, MeasuredDco, MeasuredTdc

STEP = 5e-12


def linear_dco(lowest=1.8e9, band_step=0.11e9, fine_range=0.23e9):
    """A DCO measured the way the model bench measures it: the searched bands at mid code,
    and the lock band at the codes of the lock search and at both ends."""
    def frequency(band, fine):
        return lowest + band * band_step + fine / 255 * fine_range

    points = {}

    def middle(band):
        points[(band, 128)] = frequency(band, 128)
        return points[(band, 128)]

    band = bench_model.find_band(middle)
    points.update({(band, fine): frequency(band, fine) for fine in (0, 64, 103, 128, 135, 167, 255)})
    return points, band, frequency


def linear_sweep(shortest=125e-12, step=STEP, offset=2.0):
    intervals = shortest + 27e-12 * np.arange(30)
    codes = np.minimum(np.floor(intervals / step + offset), 127).astype(int)
    return intervals, codes


def measured_figures(band, step=STEP, offset=2.0):
    return {"lock_band": band, "tdc_step_ps": step * 1e12, "tdc_offset_lsb": offset}


def write_inputs(folder, points, intervals, codes):
    bench_model.write_codes(folder / bench_model.CODES_FILE, points, intervals, codes)


# measured DCO

def test_the_dco_is_exact_at_the_measured_codes_and_between_them():
    points, band, frequency = linear_dco()
    dco = MeasuredDco(points, band)
    for (b, fine), value in points.items():
        assert dco.frequency_hz(b, fine) == pytest.approx(value, rel=1e-12)
    # a linear DCO is linear in between, and the other bands follow the lock band's curve scaled
    assert dco.frequency_hz(band, 200) == pytest.approx(frequency(band, 200), rel=1e-9)
    assert dco.frequency_hz(10, 128) == pytest.approx(frequency(10, 128), rel=1e-9)
    scale = frequency(10, 128) / frequency(band, 128)
    spread = dco.frequency_hz(10, 255) - dco.frequency_hz(10, 0)
    assert spread == pytest.approx(0.23e9 * scale, rel=1e-9)


def test_the_dco_is_extrapolated_beyond_the_outer_bands():
    points, band, frequency = linear_dco()
    dco = MeasuredDco(points, band)
    assert dco.frequency_hz(0, 128) == pytest.approx(frequency(0, 128), rel=1e-9)
    assert dco.frequency_hz(31, 128) == pytest.approx(frequency(31, 128), rel=1e-9)


@pytest.mark.parametrize("change", ["no low end", "no high end", "one band", "falling band", "falling code"])
def test_a_dco_that_cannot_be_fitted_fails(change):
    points, band, _ = linear_dco()
    if change == "no low end":
        del points[(band, 0)]
    elif change == "no high end":
        del points[(band, 255)]
    elif change == "one band":
        points = {key: value for key, value in points.items() if key[0] == band}
    elif change == "falling band":
        points[(8, 128)] = 5e9
    else:
        points[(band, 135)] = points[(band, 167)] + 1e6
    with pytest.raises(ColdStartError):
        MeasuredDco(points, band)


# measured TDC

def test_the_tdc_is_interpolated_and_extended_by_its_step():
    tdc = MeasuredTdc([100e-12, 200e-12, 300e-12], [10, 30, 50], STEP)
    assert tdc.code(150e-12) == pytest.approx(20)
    assert tdc.code(350e-12) == pytest.approx(60)
    assert tdc.code(50e-12) == pytest.approx(0)


def test_the_plant_reads_the_tdc_sweep_not_the_fit():
    points, band, _ = linear_dco()
    intervals, codes = [100e-12, 200e-12, 300e-12], [10, 30, 50]
    parameters = cold_start.corner_parameters("tt", measured_figures(band), intervals[0])
    assert parameters.blanking_s == intervals[0]
    parameters = dataclasses.replace(parameters, tdc_noise_lsb=0.0)
    plant = cold_start.ModelPlant(parameters, MeasuredDco(points, band), MeasuredTdc(intervals, codes, STEP))
    # the fit of 5 ps and 2 LSB would read 32 at 150 ps
    assert plant.tdc_code(150e-12) == 20
    assert plant.tdc_code(149e-12) == 19


# inputs

def test_measured_codes_round_trip(tmp_path):
    points, _, _ = linear_dco()
    intervals, codes = linear_sweep()
    write_inputs(tmp_path, points, intervals[::-1], codes[::-1])
    read_points, read_intervals, read_codes = cold_start.read_codes(tmp_path / bench_model.CODES_FILE)
    assert read_points == pytest.approx(points)
    assert np.array_equal(read_intervals, intervals)
    assert np.array_equal(read_codes, codes)


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    json.dumps({"dco": [[14, 128, 3.2e9]]}),
    json.dumps({"dco": [[14, 128, 3.2e9]], "tdc": []}),
    json.dumps({"dco": [[14, 300, 3.2e9]], "tdc": [[1e-10, 3]]}),
    json.dumps({"dco": [[14, 128, 3.2e9], [14, 128, 3.3e9]], "tdc": [[1e-10, 3]]}),
    json.dumps({"dco": [[14, 128, -3.2e9]], "tdc": [[1e-10, 3]]}),
    json.dumps({"dco": [[14, 128, 3.2e9]], "tdc": [[1e-10, 300]]}),
    json.dumps({"dco": [[14, 128, "fast"]], "tdc": [[1e-10, 3]]}),
])
def test_garbled_codes_fail(tmp_path, text):
    path = tmp_path / bench_model.CODES_FILE
    path.write_text(text)
    with pytest.raises(ColdStartError):
        cold_start.read_codes(path)


def test_missing_inputs_fail(tmp_path):
    points, band, _ = linear_dco()
    with pytest.raises(ColdStartError):
        cold_start.lock_time_us(measured_figures(band), None, tmp_path, corner="tt")
    write_inputs(tmp_path, points, *linear_sweep())
    with pytest.raises(ColdStartError):
        cold_start.lock_time_us({"lock_band": band}, None, tmp_path, corner="tt")
    with pytest.raises(ColdStartError):
        cold_start.lock_time_us(measured_figures(band), None, tmp_path, corner="nokit")


def test_a_start_that_never_locks_gives_the_time_waited():
    # 3000 cycles of 10 ns, three times the row's 10 us, so the row fails
    assert cold_start.lock_time_from_result({"locked": False, "limit_cycles": 3000, "state": "error"}) \
        == pytest.approx(30.0)
    for garbled in ({"locked": False}, {"locked": False, "limit_cycles": "3000"}, {"locked": False, "limit_cycles": 0}):
        with pytest.raises(ColdStartError):
            cold_start.lock_time_from_result(garbled)
    with pytest.raises(ColdStartError):
        cold_start.lock_time_from_result({"locked": True})
    assert cold_start.lock_time_from_result({"locked": True, "lock_time_ps": 8.4e6}) == pytest.approx(8.4)


# in Icarus

def test_cold_start_of_a_known_dco(tmp_path):
    # The sequence alone takes about 840 reference cycles (the logic bench's cold start at tt),
    # and a linear DCO and TDC add nothing to it.
    points, band, _ = linear_dco()
    write_inputs(tmp_path, points, *linear_sweep())
    time_us = cold_start.lock_time_us(measured_figures(band), None, tmp_path, corner="tt")
    result = json.loads((tmp_path / "cold_start" / cold_start.RESULT_FILE).read_text())
    assert 7.5 < time_us < 9.5
    assert result["lock_cycle"] == pytest.approx(time_us * 100, abs=2)
    assert result["band"] == band


def test_a_dco_below_the_target_fails_the_cold_start(tmp_path):
    points, band, _ = linear_dco(lowest=1.0e9, band_step=0.05e9)
    write_inputs(tmp_path, points, *linear_sweep())
    time_us = cold_start.lock_time_us(measured_figures(band), None, tmp_path, corner="tt")
    result = json.loads((tmp_path / "cold_start" / cold_start.RESULT_FILE).read_text())
    assert time_us == pytest.approx(30.0)
    assert not result["locked"] and result["state"] == "error"
