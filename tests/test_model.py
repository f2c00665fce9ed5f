import math
import os

import numpy
import pytest

from elltag import model
from elltag.model import ModelError
from elltag.waveform import WaveformError

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 1 / 915e6
KNOWN_RECTIFIER = {"thevenin_slope": 30.0, "threshold_power": 20e-6, "amplitude_rounding": 0.08, "thevenin_resistance": 6e5,
                   "resistance_exponent": 0.1}


def write(folder, name, columns):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" " + "  ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" " + "  ".join(f"{value:.10e}" for value in row) + "\n")


class Tables:
    def __init__(self, folder):
        self.folder = folder

    def table(self, name):
        return model.read_table(os.path.join(self.folder, name))


def test_amplitude_of_minus_ten_dbm():
    assert model.amplitude(-10) == pytest.approx(math.sqrt(8 * 73 * 1e-4), rel=1e-9)
    assert model.amplitude(-10) ** 2 / (8 * 73) == pytest.approx(100e-6, rel=1e-9)


def test_secant_finds_a_known_crossing_in_both_orders():
    line = [(v, 2e-6 * (1.48 - v)) for v in (1.3, 1.6)]
    assert model.secant(*line) == pytest.approx(1.48, abs=1e-9)
    assert model.secant(*reversed(line)) == pytest.approx(1.48, abs=1e-9)


def test_secant_without_slope_fails():
    with pytest.raises(ModelError):
        model.secant((1.3, 1e-6), (1.6, 1e-6))


def test_secant_on_a_curved_current_converges_in_one_more_run():
    def current(v):
        return 25e-6 - v / 65e3 - 4e-6 * (v - 1.4) ** 2

    first = model.secant((1.3, current(1.3)), (1.6, current(1.6)))
    final = model.secant((1.6, current(1.6)), (first, current(first)))
    assert current(final) == pytest.approx(0, abs=2e-9)


def test_rectifier_fit_recovers_known_parameters():
    points = [(1e-3 * 10 ** (dbm / 10), v, float(model.rectifier_current(1e-3 * 10 ** (dbm / 10), v, KNOWN_RECTIFIER)))
              for dbm in model.FIT_POWERS_DBM for v in model.FIT_PRESETS_V]
    fit, error = model.fit_rectifier(points)
    assert error < 1e-4
    for name, value in KNOWN_RECTIFIER.items():
        assert fit[name] == pytest.approx(value, rel=1e-3), name


def test_rectifier_fit_predicts_minus_ten_dbm_into_65_kohm():
    points = [(1e-3 * 10 ** (dbm / 10), v, float(model.rectifier_current(1e-3 * 10 ** (dbm / 10), v, KNOWN_RECTIFIER)))
              for dbm in model.FIT_POWERS_DBM for v in model.FIT_PRESETS_V]
    fit, _ = model.fit_rectifier(points)
    for v in (1.3, 1.5):
        assert float(model.rectifier_current(1e-4, v, fit)) == pytest.approx(
            float(model.rectifier_current(1e-4, v, KNOWN_RECTIFIER)), rel=1e-3)


def test_rectifier_fit_without_current_fails():
    points = [(1e-3 * 10 ** (dbm / 10), v, -1e-9) for dbm in model.FIT_POWERS_DBM for v in model.FIT_PRESETS_V]
    with pytest.raises(ModelError):
        model.fit_rectifier(points)


def test_rectifier_fit_with_nan_fails():
    points = [(1e-4, 1.2, float("nan"))] + [(1e-3 * 10 ** (dbm / 10), 1.5, 1e-5) for dbm in model.FIT_POWERS_DBM]
    with pytest.raises(ModelError):
        model.fit_rectifier(points)


def test_limiter_fit_recovers_knee_and_slope():
    vrect = numpy.arange(1.0, 2.0, 0.001)
    current = 10e-6 * numpy.exp((vrect - 1.70) / 0.004) + 2e-8 * vrect
    fit = model.fit_limiter(vrect, current)
    assert fit["knee_voltage"] == pytest.approx(1.70, abs=2e-4)
    assert fit["slope_voltage"] == pytest.approx(0.004, rel=0.02)
    assert fit["leakage_conductance"] == pytest.approx(2e-8, rel=0.05)


def test_limiter_fit_without_knee_fails():
    vrect = numpy.arange(1.0, 2.0, 0.001)
    with pytest.raises(ModelError):
        model.fit_limiter(vrect, 1e-8 * vrect)


def test_limiter_fit_with_falling_current_fails():
    vrect = numpy.arange(1.0, 2.0, 0.001)
    with pytest.raises(ModelError):
        model.fit_limiter(vrect, 10e-6 * numpy.exp((1.70 - vrect) / 0.004))


def regulator_run(dropout=0.05, quiescent=3.6e-6, output_resistance=1.3e3, line=0.02):
    time = numpy.arange(0, 86e-6, 10e-9)
    vrect = numpy.where(time < 26e-6, 1.6, 1.6 - 0.6 * (time - 26e-6) / 60e-6)
    load = numpy.where((time >= 12e-6) & (time < 20e-6), 30e-6, 10e-6)
    regulated = 1.24 + line * (vrect - 1.6) - output_resistance * load
    vreg = numpy.minimum(regulated, vrect - dropout - output_resistance * load)
    vreg = numpy.where(time < 2e-6, 0.0, vreg)
    return time, vrect, vreg, load + quiescent


def test_regulator_fit_recovers_known_figures():
    fit, error = model.fit_regulator(*regulator_run())
    assert fit["quiescent_current"] == pytest.approx(3.6e-6, rel=1e-3)
    assert fit["output_resistance"] == pytest.approx(1.3e3, rel=1e-3)
    assert fit["line_regulation"] == pytest.approx(0.02, rel=0.02)
    assert fit["regulated_voltage"] == pytest.approx(1.24, abs=1e-3)
    assert fit["dropout_voltage"] == pytest.approx(0.05, abs=0.01)
    assert error < 0.01


def test_regulator_fit_sees_a_larger_dropout():
    small, _ = model.fit_regulator(*regulator_run(dropout=0.05))
    large, _ = model.fit_regulator(*regulator_run(dropout=0.15))
    assert large["dropout_voltage"] - small["dropout_voltage"] == pytest.approx(0.1, abs=0.01)


def test_regulator_that_never_woke_fails():
    time, vrect, vreg, current = regulator_run()
    with pytest.raises(ModelError):
        model.fit_regulator(time, vrect, 0 * vreg, current)


def test_pce_of_a_known_point():
    assert model.pce(1.5, 20e-6, -10) == pytest.approx(30.0, rel=1e-9)
    assert model.pce(1.5, 20e-6, -7) == pytest.approx(15.04, rel=1e-3)


def test_rectifier_pce_and_end_to_end_efficiency_of_known_points():
    # 22.8 uA into 1.45 V from 100 uW; 13.6 uA drawn at 1.69 V
    assert model.pce(model.PCE_VRECT_V, 22.8e-6, model.PCE_DBM) == pytest.approx(33.06, rel=1e-4)
    assert model.pce(1.69, 13.6e-6, model.PCE_DBM) == pytest.approx(22.984, rel=1e-4)


def test_rectifier_pce_of_known_model_parameters():
    # Vth = 30 x 0.55567 V = 16.670 V behind 600 kohm gives 25.367 uA into 1.45 V
    current = float(model.rectifier_current(1e-4, model.PCE_VRECT_V, KNOWN_RECTIFIER))
    assert current == pytest.approx(25.367e-6, rel=1e-3)
    assert model.pce(model.PCE_VRECT_V, current, model.PCE_DBM) == pytest.approx(36.78, rel=1e-3)


def test_rect_current_is_the_average_of_the_last_100_cycles(tmp_path):
    count = 300 * 20 + 1
    time = [300 * PERIOD * index / (count - 1) for index in range(count)]
    icap = [(5e-6 if t > 200 * PERIOD else -40e-6) + 30e-6 * math.sin(2 * math.pi * t / PERIOD) for t in time]
    write(tmp_path, model.rect_name(-12, 1.2) + ".txt", {"time": time, "vrect": [1.2] * count, "icap": icap})
    assert model.rect_current(Tables(str(tmp_path)), -12, 1.2) == pytest.approx(5e-6, abs=0.05e-6)


def test_rect_run_that_missed_its_preset_fails(tmp_path):
    time = [300 * PERIOD * index / 100 for index in range(101)]
    write(tmp_path, model.rect_name(-12, 1.2) + ".txt", {"time": time, "vrect": [1.25] * 101, "icap": [1e-6] * 101})
    with pytest.raises(ModelError):
        model.rect_current(Tables(str(tmp_path)), -12, 1.2)


def test_garbled_rect_run_fails(tmp_path):
    with open(os.path.join(CASES, "rect_garbled.txt")) as source:
        text = source.read()
    with open(os.path.join(tmp_path, model.rect_name(-12, 1.2) + ".txt"), "w") as handle:
        handle.write(text)
    with pytest.raises(WaveformError):
        model.rect_current(Tables(str(tmp_path)), -12, 1.2)


def test_pie_movement_is_peak_to_peak():
    time = list(numpy.linspace(0, 25e-6, 2501))
    vreg = [1.23 - (0.012 if 5e-6 < t < 8.4e-6 else 0.0) + (0.003 if 9e-6 < t < 10e-6 else 0.0) for t in time]
    assert model.movement({"time": time, "v(vreg)": vreg}, 5e-6, 25e-6) == pytest.approx(0.015, abs=1e-9)


def test_charge_up_settling_time():
    time = list(numpy.linspace(0, 1e-3, 10001))
    vreg = [1.23 * min(t / 300e-6, 1.0) for t in time]
    assert model.settle_time({"time": time, "v(vreg)": vreg}) == pytest.approx(0.98 * 300e-6, abs=0.2e-6)


def test_charge_up_that_never_regulates_fails():
    time = list(numpy.linspace(0, 1e-3, 101))
    with pytest.raises(ModelError):
        model.settle_time({"time": time, "v(vreg)": [0.3] * 101})


def test_bench_without_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["bench"]) == 1
    assert capsys.readouterr().out == ""
