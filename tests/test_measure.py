import math

import numpy as np
import pytest

from pa_design import measure
from pa_design.measure import MeasureError

F0 = 2.44e9


def carrier(amplitude=1.0, second=0.0, offset=0.0, periods=30, points=200, phase=0.3):
    time = np.linspace(0, periods / F0, periods * points + 1)
    values = offset + amplitude * np.cos(2 * math.pi * F0 * time + phase) + second * np.sin(4 * math.pi * F0 * time)
    return time, values


def test_fundamental_power_of_a_known_sine():
    time, output = carrier(amplitude=1.0, second=0.1)
    current = np.full_like(time, 0.05)
    figures = measure.stage_figures(time, output, current, F0, 20, drain_supply=0.5)
    # 1 V peak into 50 ohm is 10 mW, so 10 dBm; 0.1 V at 2f0 is -20 dBc
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["h2_dbc"] == pytest.approx(-20.0, abs=0.05)
    assert figures["de_pct"] == pytest.approx(40.0, rel=1e-3)


def test_amplitude_doubling_adds_six_db():
    time, small = carrier(amplitude=0.5)
    _, large = carrier(amplitude=1.0)
    current = np.full_like(time, 0.05)
    low = measure.stage_figures(time, small, current, F0, 20, 0.5)["pout_dbm"]
    high = measure.stage_figures(time, large, current, F0, 20, 0.5)["pout_dbm"]
    assert high - low == pytest.approx(6.02, abs=0.02)


def test_window_is_whole_periods_at_the_end():
    time, values = carrier(amplitude=1.0, offset=0.0)
    values = np.where(time < 10 / F0, 0.0, values)
    assert abs(measure.harmonic(time, values, F0, 1, 20)) == pytest.approx(1.0, rel=1e-3)
    assert abs(measure.harmonic(time, values, F0, 1, 30)) == pytest.approx(20 / 30, rel=1e-2)


def test_reversed_supply_current_fails():
    time, output = carrier()
    with pytest.raises(MeasureError):
        measure.stage_figures(time, output, np.full_like(time, -0.05), F0, 20, 0.5)


def test_window_longer_than_run_fails():
    time, output = carrier(periods=10)
    with pytest.raises(MeasureError):
        measure.harmonic(time, output, F0, 1, 20)


@pytest.mark.parametrize("levels,code", [((0, 0, 0, 1.8), 8), ((1.8, 0, 0, 0), 1), ((1.8, 1.8, 1.8, 0), 7), ((0, 1.8, 1.8, 1.8), 14)])
def test_code_from_levels_in_both_orders(levels, code):
    assert measure.code_of(levels, 1.8) == code


def test_code_from_a_mid_rail_bit_fails():
    with pytest.raises(MeasureError):
        measure.code_of((0, 0.9, 0, 1.8), 1.8)


def test_reads_wrdata_columns(tmp_path):
    path = tmp_path / "run.dat"
    time, output = carrier(periods=25)
    rows = np.column_stack([time, output, time, np.full_like(time, 0.05), time, np.full_like(time, 0.01)])
    np.savetxt(path, rows)
    read_time, columns = measure.read_columns(path, ["out", "idrain", "isupply"])
    assert read_time == pytest.approx(time)
    assert columns["idrain"][0] == pytest.approx(0.05)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "absent.dat", ["out"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0 1 0 2\n1e-12 nan? 1e-12 3\n")
    with pytest.raises(MeasureError):
        measure.read_columns(path, ["a", "b"])
    path.write_text("0 1 0\n")
    with pytest.raises(MeasureError):
        measure.read_columns(path, ["a", "b"])


def test_main_exits_nonzero_on_bad_input(tmp_path, capsys):
    assert measure.main([str(tmp_path / "absent.dat"), "--drain-supply", "0.5", "--supply", "1.8"]) == 1
    assert measure.main(["only-one-argument"]) == 2


def test_main_prints_code_and_margin(tmp_path, capsys):
    path = tmp_path / "cal.dat"
    time, output = carrier(periods=25)
    columns = [output, np.full_like(time, 0.05), np.full_like(time, 0.01)] + [np.full_like(time, level) for level in (1.8, 0, 1.8, 0)]
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]))
    assert measure.main([str(path), "--drain-supply", "0.5", "--supply", "1.8", "--bits"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["code"]) == 5
    assert float(printed["code_margin"]) == 5
    assert float(printed["pdrv_mw"]) == pytest.approx(18.0, rel=1e-3)
