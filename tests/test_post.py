import math
import os
import shutil

import pytest

from elltag import post
from elltag.waveform import WaveformError, read_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 1 / 915e6


def write(folder, name, columns):
    names = list(columns)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" " + "  ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" " + "  ".join(f"{value:.10e}" for value in row) + "\n")


def carrier_columns(icap_dc=3e-6, vref_start=0.6, ldo_en=1.45, ipass=11e-6, vreg_dip=0.0, ref_ok=1.45):
    count = 300 * 20 + 1
    time = [300 * PERIOD * index / (count - 1) for index in range(count)]
    icap = [icap_dc + 50e-6 * math.sin(2 * math.pi * t / PERIOD) for t in time]
    vreg = [1.2 + 1e-4 * math.sin(2 * math.pi * t / PERIOD) for t in time]
    vreg[count // 2] -= vreg_dip
    vref = [0.6] * count
    vref[0] = vref_start
    return {"time": time, "vrect": [1.45] * count, "vref": vref, "vreg": vreg,
            "ldo_en": [ldo_en] * count, "ref_ok": [ref_ok] * count, "icap": icap, "ipass": [ipass] * count}


def run(tmp_path, capsys, argv):
    code = post.main(argv + ["--dir", str(tmp_path)])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}


def test_carrier_figures(tmp_path, capsys):
    write(tmp_path, "carrier.txt", carrier_columns(vreg_dip=0.03))
    code, figures = run(tmp_path, capsys, ["carrier", "--preset", "1.45"])
    assert code == 0
    assert figures["icap_ua"] == pytest.approx(3.0, abs=0.01)
    assert figures["vreg_min_v"] == pytest.approx(1.2 - 0.03, abs=2e-4)
    assert figures["vreg_max_v"] == pytest.approx(1.2, abs=2e-4)


def test_carrier_negative_current_keeps_its_sign(tmp_path, capsys):
    write(tmp_path, "carrier.txt", carrier_columns(icap_dc=-7e-6))
    code, figures = run(tmp_path, capsys, ["carrier", "--preset", "1.45", "--figures", "icap_ua"])
    assert code == 0
    assert figures == {"icap_ua": pytest.approx(-7.0, abs=0.01)}


@pytest.mark.parametrize("change", [{"vref_start": 0.602}, {"ldo_en": 0.0}, {"ipass": 4e-6}, {"ref_ok": 0.0}])
def test_carrier_wrong_start_gives_no_figure(tmp_path, capsys, change):
    write(tmp_path, "carrier.txt", carrier_columns(**change))
    code, figures = run(tmp_path, capsys, ["carrier", "--preset", "1.45"])
    assert code == 1
    assert figures == {}


def test_carrier_wrong_preset_gives_no_figure(tmp_path, capsys):
    write(tmp_path, "carrier.txt", carrier_columns())
    code, figures = run(tmp_path, capsys, ["carrier", "--preset", "1.95"])
    assert code == 1 and figures == {}


def test_carrier_short_run_gives_no_figure(tmp_path, capsys):
    columns = {name: values[:1000] for name, values in carrier_columns().items()}
    write(tmp_path, "carrier.txt", columns)
    code, figures = run(tmp_path, capsys, ["carrier", "--preset", "1.45"])
    assert code == 1 and figures == {}


def test_garbled_file_fails(tmp_path, capsys):
    shutil.copy(os.path.join(CASES, "carrier_garbled.txt"), tmp_path / "carrier.txt")
    code, figures = run(tmp_path, capsys, ["carrier", "--preset", "1.45"])
    assert code == 1 and figures == {}


def test_missing_file_fails(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, ["droop", "--at", "1e-6", "--vdd", "1.7"])
    assert code == 1 and figures == {}


def test_reader_rejects_nan_and_short_rows(tmp_path):
    (tmp_path / "a.txt").write_text(" time v\n 0 1\n 1 nan\n")
    with pytest.raises(WaveformError):
        read_table(tmp_path / "a.txt")
    (tmp_path / "b.txt").write_text(" time v\n 0 1\n 1\n")
    with pytest.raises(WaveformError):
        read_table(tmp_path / "b.txt")


def test_droop_figure(tmp_path, capsys):
    time = [index * 1e-9 for index in range(10001)]
    vreg = [1.2 - (0.042 * (1 - math.exp(-(t - 2e-6) / 0.2e-6)) * math.exp(-(t - 2e-6) / 2e-6) if t >= 2e-6 else 0) for t in time]
    write(tmp_path, "droop.txt", {"time": time, "vrect": [1.7] * len(time), "vreg": vreg, "pg": vreg})
    code, figures = run(tmp_path, capsys, ["droop", "--at", "2e-6", "--vdd", "1.7"])
    peak = max(1.2 - v for v in vreg)
    assert code == 0
    assert figures["droop_mv"] == pytest.approx(peak * 1e3, rel=1e-3)
    assert figures["pg_high"] == 1


@pytest.mark.parametrize("low_from", [2.5e-6, 7.5e-6])
def test_droop_pg_falling_in_the_step_window(tmp_path, capsys, low_from):
    time = [index * 1e-9 for index in range(10001)]
    pg = [0.0 if low_from <= t <= low_from + 0.2e-6 else 1.2 for t in time]
    write(tmp_path, "droop.txt", {"time": time, "vrect": [1.7] * len(time), "vreg": [1.2] * len(time), "pg": pg})
    code, figures = run(tmp_path, capsys, ["droop", "--at", "2e-6", "--vdd", "1.7"])
    assert code == 0
    assert figures["pg_high"] == 0


def test_droop_from_an_unregulated_start_fails(tmp_path, capsys):
    time = [index * 1e-9 for index in range(10001)]
    write(tmp_path, "droop.txt", {"time": time, "vrect": [1.7] * len(time), "vreg": [0.6] * len(time), "pg": [0.6] * len(time)})
    code, figures = run(tmp_path, capsys, ["droop", "--at", "2e-6", "--vdd", "1.7"])
    assert code == 1 and figures == {}


def test_droop_without_vdd_fails(tmp_path, capsys):
    time = [index * 1e-9 for index in range(101)]
    write(tmp_path, "droop.txt", {"time": time, "vrect": [1.7] * 101, "vreg": [1.2] * 101, "pg": [1.2] * 101})
    code, figures = run(tmp_path, capsys, ["droop", "--at", "2e-8", "--vdd", "nan"])
    assert code == 1 and figures == {}


def wakeup_columns(en_at, vrect_start=1.66, vrect_drift=0.0, stiff=1.7, stop=40e-6):
    time = [index * 10e-9 for index in range(round(stop / 10e-9) + 1)]
    vreg = [0.0 if t < en_at + 4e-6 else 1.2 * (1 - math.exp(-(t - en_at - 4e-6) / 1e-6)) for t in time]
    pg = [1.2 if t > en_at + 12e-6 else 0.0 for t in time]
    vrect = [stiff if t > en_at + 27e-6 else
             vrect_start + vrect_drift * min(t, en_at) / en_at - (0.3 * (t - en_at) / 25e-6 if t > en_at else 0.0)
             for t in time]
    return {"time": time, "vrect": vrect, "vreg": vreg, "pg": pg}


def test_wakeup_figures(tmp_path, capsys):
    en_at = 1e-6
    write(tmp_path, "wakeup.txt", wakeup_columns(en_at))
    code, figures = run(tmp_path, capsys, ["wakeup", "--at", str(en_at), "--preset", "1.7"])
    assert code == 0
    assert figures["settle_us"] == pytest.approx(4 + math.log(50), abs=0.02)
    assert figures["pg_us"] == pytest.approx(12, abs=0.02)
    assert figures["vrect_25us_v"] == pytest.approx(1.36, abs=1e-3)


@pytest.mark.parametrize("change", [{"vrect_drift": 0.01}, {"vrect_start": 1.72}, {"vrect_start": 1.45},
                                    {"stiff": 1.6}, {"stop": 30e-6}])
def test_wakeup_rejects_an_unsettled_or_wrong_start(tmp_path, capsys, change):
    write(tmp_path, "wakeup.txt", wakeup_columns(1e-6, **change))
    code, figures = run(tmp_path, capsys, ["wakeup", "--at", "1e-6", "--preset", "1.7"])
    assert code == 1 and figures == {}


def quiescent_columns(vreg=1.2):
    time = [index * 10e-9 for index in range(1001)]
    return {"time": time, "vrect": [1.6] * 1001, "vreg": [vreg] * 1001,
            "ivrect": [14.5e-6] * 1001, "iload": [10e-6] * 1001}


def test_quiescent_subtracts_load(tmp_path, capsys):
    write(tmp_path, "quiescent.txt", quiescent_columns())
    code, figures = run(tmp_path, capsys, ["quiescent", "--at", "10e-6", "--preset", "1.6", "--regulated-at", "10e-6"])
    assert code == 0 and figures["iq_ua"] == pytest.approx(4.5, rel=1e-6)


@pytest.mark.parametrize("vreg", [0.6, 1.3])
def test_quiescent_of_a_regulator_off_its_state_gives_no_figure(tmp_path, capsys, vreg):
    write(tmp_path, "quiescent.txt", quiescent_columns(vreg))
    code, figures = run(tmp_path, capsys, ["quiescent", "--at", "10e-6", "--preset", "1.6", "--regulated-at", "10e-6"])
    assert code == 1 and figures == {}


def test_bgr_start_error(tmp_path, capsys):
    time = [index * 100e-9 for index in range(301)]
    vref = [0.606 if t > 15e-6 else 0.0 for t in time]
    write(tmp_path, "bgr_start.txt", {"time": time, "vrect": [min(1.6, t / 10e-6 * 1.6) for t in time], "vref": vref})
    write(tmp_path, "bgr_forced.txt", {"index": [0], "vref_forced": [0.6]})
    code, figures = run(tmp_path, capsys, ["bgr_start", "--at", "20e-6", "--preset", "1.6"])
    assert code == 0 and figures["vref_err_pct"] == pytest.approx(1.0, rel=1e-6)


def test_bgr_start_rejects_forced_point_that_is_off(tmp_path, capsys):
    time = [index * 100e-9 for index in range(301)]
    write(tmp_path, "bgr_start.txt", {"time": time, "vrect": [1.6] * 301, "vref": [0.0] * 301})
    write(tmp_path, "bgr_forced.txt", {"index": [0], "vref_forced": [0.0]})
    code, figures = run(tmp_path, capsys, ["bgr_start", "--at", "20e-6", "--preset", "1.6"])
    assert code == 1 and figures == {}


def line_columns(levels, offset=0.0, pg_low=None):
    time = [index * 20e-9 for index in range(1801 + int(round(offset / 20e-9)))]
    vrect = [1.45 if t < offset + 16e-6 else min(1.95, 1.45 + (t - offset - 16e-6) / 4e-6 * 0.5) for t in time]
    vreg = []
    for t in time:
        window = min(3, max(0, int((t - offset) // 8e-6))) if t < offset + 32e-6 else 3
        vreg.append(levels[window] if t >= offset else 0.3)
    pg = [v if t >= offset and not (pg_low and pg_low[0] <= t - offset <= pg_low[1]) else 0.0
          for t, v in zip(time, vreg)]
    return {"time": time, "vrect": vrect, "vreg": vreg, "pg": pg}


@pytest.mark.parametrize("levels", [(1.20, 1.19, 1.23, 1.21), (1.23, 1.21, 1.20, 1.19)])
def test_line_picks_lowest_and_highest_window(tmp_path, capsys, levels):
    write(tmp_path, "line.txt", line_columns(levels))
    code, figures = run(tmp_path, capsys, ["line", "--at", "0"])
    assert code == 0
    assert figures["vreg_min_v"] == pytest.approx(1.19)
    assert figures["vreg_max_v"] == pytest.approx(1.23)


def test_line_windows_follow_the_wake_up_offset(tmp_path, capsys):
    write(tmp_path, "line.txt", line_columns((1.20, 1.19, 1.23, 1.21), offset=20e-6))
    code, figures = run(tmp_path, capsys, ["line", "--at", "20e-6"])
    assert code == 0
    assert figures["vreg_min_v"] == pytest.approx(1.19)
    assert figures["vreg_max_v"] == pytest.approx(1.23)


@pytest.mark.parametrize("pg_low, expected", [(None, 1), ((15.5e-6, 15.7e-6), 0), ((6e-6, 8e-6), 1),
                                                ((26e-6, 28e-6), 1)])
def test_line_pg_high_only_judges_the_30ua_low_vrect_window(tmp_path, capsys, pg_low, expected):
    write(tmp_path, "line.txt", line_columns((1.20, 1.19, 1.23, 1.21), offset=20e-6, pg_low=pg_low))
    code, figures = run(tmp_path, capsys, ["line", "--at", "20e-6"])
    assert code == 0
    assert figures["pg_high"] == expected


def test_line_without_pg_fails(tmp_path, capsys):
    columns = line_columns((1.20, 1.19, 1.23, 1.21))
    del columns["pg"]
    write(tmp_path, "line.txt", columns)
    code, figures = run(tmp_path, capsys, ["line", "--at", "0"])
    assert code == 1 and figures == {}


def vreg_sigma_columns(vreg=1.2034, vrect=1.7):
    time = [index * 20e-9 for index in range(1201)]
    return {"time": time, "vrect": [vrect] * len(time),
            "vreg": [0.2 + (vreg - 0.2) * min(1.0, t / 10e-6) for t in time]}


@pytest.mark.parametrize("level", [1.1937, 1.2081])
def test_vreg_sigma_gives_the_level_in_mv(tmp_path, capsys, level):
    write(tmp_path, "vreg_sigma.txt", vreg_sigma_columns(vreg=level))
    code, figures = run(tmp_path, capsys, ["vreg_sigma", "--at", "24e-6", "--preset", "1.7"])
    assert code == 0
    assert figures["vreg_mv"] == pytest.approx(level * 1e3, abs=1e-3)


@pytest.mark.parametrize("change", [{"vreg": 0.31}, {"vrect": 1.45}])
def test_vreg_sigma_off_its_state_gives_no_figure(tmp_path, capsys, change):
    write(tmp_path, "vreg_sigma.txt", vreg_sigma_columns(**change))
    code, figures = run(tmp_path, capsys, ["vreg_sigma", "--at", "24e-6", "--preset", "1.7"])
    assert code == 1 and figures == {}


def test_line_windows_off_the_supply_steps_fail(tmp_path, capsys):
    write(tmp_path, "line.txt", line_columns((1.20, 1.19, 1.23, 1.21), offset=20e-6))
    code, figures = run(tmp_path, capsys, ["line", "--at", "0"])
    assert code == 1 and figures == {}


def test_brownout_reads_vreg_when_pg_falls(tmp_path, capsys):
    time = [index * 10e-9 for index in range(5501)]
    vrect = [1.45 if t < 5e-6 else 1.45 - (t - 5e-6) / 50e-6 * 0.45 for t in time]
    vreg = [min(1.2, v - 0.15) for v in vrect]
    pg = [v if t < 30e-6 else 0.0 for t, v in zip(time, vreg)]
    write(tmp_path, "brownout.txt", {"time": time, "vrect": vrect, "vreg": vreg, "pg": pg})
    code, figures = run(tmp_path, capsys, ["brownout", "--preset", "1.45", "--at", "5e-6"])
    assert code == 0
    assert figures["vreg_at_pg_fall_v"] == pytest.approx(1.45 - 25 / 50 * 0.45 - 0.15, abs=2e-3)


def test_brownout_without_pg_fall_fails(tmp_path, capsys):
    time = [index * 10e-9 for index in range(5501)]
    write(tmp_path, "brownout.txt", {"time": time, "vrect": [1.45] * 5501, "vreg": [1.2] * 5501, "pg": [1.2] * 5501})
    code, figures = run(tmp_path, capsys, ["brownout", "--preset", "1.45", "--at", "5e-6"])
    assert code == 1 and figures == {}


def test_brownout_before_regulation_fails(tmp_path, capsys):
    time = [index * 10e-9 for index in range(5501)]
    vrect = [1.45 if t < 5e-6 else 1.45 - (t - 5e-6) / 50e-6 * 0.45 for t in time]
    vreg = [0.4] * 5501
    pg = [0.0] * 5501
    write(tmp_path, "brownout.txt", {"time": time, "vrect": vrect, "vreg": vreg, "pg": pg})
    code, figures = run(tmp_path, capsys, ["brownout", "--preset", "1.45", "--at", "5e-6"])
    assert code == 1 and figures == {}


def rect_file(folder, name, preset, current):
    count = 3001
    time = [300 * PERIOD * index / (count - 1) for index in range(count)]
    icap = [current + 80e-6 * math.sin(2 * math.pi * t / PERIOD) for t in time]
    write(folder, name, {"time": time, "vrect": [preset] * count, "icap": icap})


def test_rect_output_resistance(tmp_path, capsys):
    rect_file(tmp_path, "rect_lo.txt", 1.40, 24e-6)
    rect_file(tmp_path, "rect_hi.txt", 1.50, 20e-6)
    code, figures = run(tmp_path, capsys, ["rect", "--preset", "1.45"])
    assert code == 0
    assert figures["r_rect_kohm"] == pytest.approx(25.0, rel=1e-3)
    assert figures["irect_ua"] == pytest.approx(22.0, rel=1e-3)


def test_rect_rising_current_fails(tmp_path, capsys):
    rect_file(tmp_path, "rect_lo.txt", 1.40, 20e-6)
    rect_file(tmp_path, "rect_hi.txt", 1.50, 24e-6)
    code, figures = run(tmp_path, capsys, ["rect", "--preset", "1.45"])
    assert code == 1 and figures == {}


def test_limiter_leak_current(tmp_path, capsys):
    time = [index * 10e-9 for index in range(1001)]
    write(tmp_path, "limiter_leak.txt", {"time": time, "vrect": [1.45] * 1001, "ivrect": [0.8e-6] * 1001})
    code, figures = run(tmp_path, capsys, ["limiter_leak", "--at", "10e-6", "--preset", "1.45"])
    assert code == 0 and figures["ilim_ua"] == pytest.approx(0.8)


def coldstart_columns(ldo_en=1.0, pg_level=1.2, overshoot=0.0):
    time = [index * 20e-9 for index in range(2001)]
    vrect = [min(1.7, 0.6 + max(0.0, t - 1e-6) * 0.22e6) for t in time]
    vreg = [min(1.2, max(0.0, (t - 8e-6) * 0.5e6)) + (overshoot if 30e-6 < t < 31e-6 else 0.0) for t in time]
    pg = [pg_level if t > 20e-6 else 0.0 for t in time]
    return {"time": time, "vrect": vrect, "vreg": vreg, "pg": pg, "ldo_en": [ldo_en * v for v in vrect]}


def write_coldstart(folder, vref_forced=0.606, vreg_forced=1.212, **change):
    write(folder, "coldstart.txt", coldstart_columns(**change))
    write(folder, "coldstart_forced.txt", {"index": [0], "vref_forced": [vref_forced], "vreg_forced": [vreg_forced]})


def test_coldstart_figures(tmp_path, capsys):
    write_coldstart(tmp_path, overshoot=0.1)
    code, figures = run(tmp_path, capsys, ["coldstart", "--at", "40e-6"])
    assert code == 0
    assert figures["vreg_err_pct"] == pytest.approx(0.012 / 1.212 * 100, rel=1e-3)
    assert figures["vreg_peak_v"] == pytest.approx(1.3, abs=1e-6)
    assert figures["pg_high"] == 1.0


@pytest.mark.parametrize("forced", [{"vref_forced": 0.2}, {"vreg_forced": 0.3}])
def test_coldstart_rejects_a_forced_point_that_is_off(tmp_path, capsys, forced):
    write_coldstart(tmp_path, **forced)
    code, figures = run(tmp_path, capsys, ["coldstart", "--at", "40e-6"])
    assert code == 1 and figures == {}


def test_coldstart_without_forced_point_gives_no_figure(tmp_path, capsys):
    write(tmp_path, "coldstart.txt", coldstart_columns())
    code, figures = run(tmp_path, capsys, ["coldstart", "--at", "40e-6"])
    assert code == 1 and figures == {}


def test_coldstart_pg_low_at_end(tmp_path, capsys):
    write_coldstart(tmp_path, pg_level=0.0)
    code, figures = run(tmp_path, capsys, ["coldstart", "--at", "40e-6"])
    assert code == 0 and figures["pg_high"] == 0.0


def test_coldstart_without_preset_gives_no_figure(tmp_path, capsys):
    write_coldstart(tmp_path, ldo_en=0.0)
    code, figures = run(tmp_path, capsys, ["coldstart", "--at", "40e-6"])
    assert code == 1 and figures == {}


def en_pulse_columns(delays):
    time = [index * 10e-9 for index in range(9351)]
    vreg, pg = [], []
    for t in time:
        level, good = 1.2, 1.2
        for (start, back), delay in zip(post.EN_PULSES, delays):
            if start <= t < back + delay:
                level = 1.2 if t < back else 1.0
                good = 0.0
        vreg.append(level)
        pg.append(good)
    return {"time": time, "vrect": [1.7] * len(time), "vreg": vreg, "pg": pg}


@pytest.mark.parametrize("delays", [(3e-6, 1e-6, 2e-6), (1e-6, 2e-6, 3e-6)])
def test_en_pulse_takes_worst_restart(tmp_path, capsys, delays):
    write(tmp_path, "en_pulse.txt", en_pulse_columns(delays))
    code, figures = run(tmp_path, capsys, ["en_pulse", "--vdd", "1.7"])
    assert code == 0
    assert figures["restart_us"] == pytest.approx(3.0, abs=0.02)


def test_en_pulse_without_restart_fails(tmp_path, capsys):
    write(tmp_path, "en_pulse.txt", en_pulse_columns((3e-6, 30e-6, 2e-6)))
    code, figures = run(tmp_path, capsys, ["en_pulse", "--vdd", "1.7"])
    assert code == 1 and figures == {}


def test_en_pulse_from_a_wrong_start_fails(tmp_path, capsys):
    columns = en_pulse_columns((1e-6, 1e-6, 1e-6))
    columns["vreg"] = [0.6 if t < 22e-6 else v for t, v in zip(columns["time"], columns["vreg"])]
    write(tmp_path, "en_pulse.txt", columns)
    code, figures = run(tmp_path, capsys, ["en_pulse", "--vdd", "1.7"])
    assert code == 1 and figures == {}


def en_glitch_columns(bad=(), pg_low=(), en_low=(60e-6, 60.02e-6)):
    """VREG at 1.2 V but for the (start, stop, level) spans in bad, PG high but in pg_low."""
    time = [index * 10e-9 for index in range(9101)]
    vreg, pg, en = [], [], []
    for t in time:
        level = next((v for start, stop, v in bad if start <= t < stop), 1.2)
        good = 0.0 if any(start <= t < stop for start, stop in pg_low) else level
        vreg.append(level)
        pg.append(good)
        en.append(0.0 if en_low[0] <= t < en_low[1] else 1.2)
    return {"time": time, "vrect": [1.7] * len(time), "vreg": vreg, "pg": pg, "en": en}


def test_en_glitch_times_pg_outside_the_window(tmp_path, capsys):
    columns = en_glitch_columns(bad=[(60.1e-6, 62e-6, 1.0)], pg_low=[(60.02e-6, 61e-6)])
    write(tmp_path, "en_glitch.txt", columns)
    code, figures = run(tmp_path, capsys, ["en_glitch", "--at", "60e-6"])
    assert code == 0
    assert figures["pg_outside_us"] == pytest.approx(1.0, abs=0.02)
    assert figures["en_low_ns"] == pytest.approx(20.0, abs=1.0)
    assert figures["restart_us"] == pytest.approx(1.98, abs=0.02)


@pytest.mark.parametrize("bad", [[(61e-6, 61.5e-6, 1.3), (70e-6, 72e-6, 1.1)],
                                 [(61e-6, 63e-6, 1.1), (70e-6, 70.5e-6, 1.3)]])
def test_en_glitch_sums_both_sides_of_the_window(tmp_path, capsys, bad):
    write(tmp_path, "en_glitch.txt", en_glitch_columns(bad=bad))
    code, figures = run(tmp_path, capsys, ["en_glitch", "--at", "60e-6"])
    assert code == 0 and figures["pg_outside_us"] == pytest.approx(2.5, abs=0.02)


def test_en_glitch_with_pg_low_outside_the_window(tmp_path, capsys):
    write(tmp_path, "en_glitch.txt", en_glitch_columns(bad=[(60.1e-6, 65e-6, 0.9)], pg_low=[(60.02e-6, 66e-6)]))
    code, figures = run(tmp_path, capsys, ["en_glitch", "--at", "60e-6"])
    assert code == 0 and figures["pg_outside_us"] == 0


@pytest.mark.parametrize("change", ["unregulated", "no_pulse", "missing"])
def test_en_glitch_without_its_conditions_fails(tmp_path, capsys, change):
    columns = en_glitch_columns(en_low=(1.0, 1.0) if change == "no_pulse" else (60e-6, 60.02e-6))
    if change == "unregulated":
        columns["vreg"] = [0.7] * len(columns["time"])
    if change != "missing":
        write(tmp_path, "en_glitch.txt", columns)
    code, figures = run(tmp_path, capsys, ["en_glitch", "--at", "60e-6"])
    assert code == 1 and figures == {}


def test_limiter_step_peak(tmp_path, capsys):
    time = [index * 2e-9 for index in range(3001)]
    vrect = [1.45 if t < 1e-6 else 1.69 + 0.2 * math.exp(-(t - 2e-6) ** 2 / 1e-13) for t in time]
    write(tmp_path, "limiter_step.txt", {"time": time, "vrect": vrect})
    code, figures = run(tmp_path, capsys, ["limiter_step", "--at", "0.9e-6", "--preset", "1.45"])
    assert code == 0 and figures["vrect_peak_v"] == pytest.approx(1.89, abs=1e-3)


def test_carrier_start_against_settled_state(tmp_path, capsys):
    columns = carrier_columns(icap_dc=-400e-6)
    columns["vref"] = [0.6 - 0.05 * index / len(columns["vref"]) for index in range(len(columns["vref"]))]
    write(tmp_path, "carrier.txt", columns)
    write(tmp_path, "carrier_settle.txt", {"index": [0], "vref_set": [0.6003], "vreg_set": [1.2]})
    code, figures = run(tmp_path, capsys, ["carrier", "--preset", "1.45", "--figures", "icap_ua", "--start", "settle"])
    assert code == 0 and figures["icap_ua"] == pytest.approx(-400, abs=0.1)
    write(tmp_path, "carrier_settle.txt", {"index": [0], "vref_set": [0.6015], "vreg_set": [1.2]})
    code, figures = run(tmp_path, capsys, ["carrier", "--preset", "1.45", "--figures", "icap_ua", "--start", "settle"])
    assert code == 1 and figures == {}


def test_rect_output_current(tmp_path, capsys):
    rect_file(tmp_path, "rect_output.txt", 1.45, 23e-6)
    code, figures = run(tmp_path, capsys, ["rect_output", "--preset", "1.45"])
    assert code == 0
    assert figures == {"irect_ua": pytest.approx(23.0, rel=1e-3)}


def test_rect_output_negative_current_keeps_its_sign(tmp_path, capsys):
    rect_file(tmp_path, "rect_output.txt", 1.45, -4e-6)
    code, figures = run(tmp_path, capsys, ["rect_output", "--preset", "1.45"])
    assert code == 0
    assert figures == {"irect_ua": pytest.approx(-4.0, rel=1e-3)}


@pytest.mark.parametrize("start", [1.40, 1.50, 0.0])
def test_rect_output_wrong_preset_gives_no_figure(tmp_path, capsys, start):
    rect_file(tmp_path, "rect_output.txt", start, 23e-6)
    code, figures = run(tmp_path, capsys, ["rect_output", "--preset", "1.45"])
    assert code == 1 and figures == {}


def test_rect_output_short_run_gives_no_figure(tmp_path, capsys):
    count = 2001
    time = [200 * PERIOD * index / (count - 1) for index in range(count)]
    write(tmp_path, "rect_output.txt", {"time": time, "vrect": [1.45] * count, "icap": [23e-6] * count})
    code, figures = run(tmp_path, capsys, ["rect_output", "--preset", "1.45"])
    assert code == 1 and figures == {}


def test_rect_output_without_preset_gives_no_figure(tmp_path, capsys):
    rect_file(tmp_path, "rect_output.txt", 1.45, 23e-6)
    code, figures = run(tmp_path, capsys, ["rect_output"])
    assert code == 1 and figures == {}


def test_rect_output_missing_or_garbled_file_fails(tmp_path, capsys):
    code, figures = run(tmp_path, capsys, ["rect_output", "--preset", "1.45"])
    assert code == 1 and figures == {}
    shutil.copy(os.path.join(CASES, "carrier_garbled.txt"), tmp_path / "rect_output.txt")
    code, figures = run(tmp_path, capsys, ["rect_output", "--preset", "1.45"])
    assert code == 1 and figures == {}


def write_hold(folder, supply, vref_end, forced=0.6, kick_start=None):
    time = [index * 0.1e-6 for index in range(506)]
    vref = [0.55 + (vref_end - 0.55) * min(1.0, t / 5e-6) for t in time]
    kick = [supply if kick_start is None else kick_start] + [0.0] * (len(time) - 1)
    write(folder, f"bgr_hold_{supply:.2f}", {"time": time, "vrect": [supply] * len(time), "vref": vref,
                                            "kick": kick, "vref_forced": [forced] * len(time)})


@pytest.mark.parametrize("ends", [(0.606, 0.597), (0.597, 0.606)])
def test_bgr_hold_takes_the_worse_supply(tmp_path, capsys, ends):
    for supply, vref_end in zip((1.45, 1.95), ends):
        write_hold(tmp_path, supply, vref_end)
    code, figures = run(tmp_path, capsys, ["bgr_hold", "--at", "50e-6"])
    assert code == 0
    assert figures["vref_err_pct"] == pytest.approx(1.0, rel=1e-6)


def test_bgr_hold_without_the_kick_fails(tmp_path, capsys):
    write_hold(tmp_path, 1.45, 0.6, kick_start=0.0)
    write_hold(tmp_path, 1.95, 0.6)
    code, figures = run(tmp_path, capsys, ["bgr_hold", "--at", "50e-6"])
    assert code == 1 and figures == {}


def test_bgr_hold_with_one_supply_missing_fails(tmp_path, capsys):
    write_hold(tmp_path, 1.45, 0.6)
    code, figures = run(tmp_path, capsys, ["bgr_hold", "--at", "50e-6"])
    assert code == 1 and figures == {}


def write_loop(folder, vreg_op=1.2, vreg_woken=1.2, en_first=0.0):
    frequency = [10 ** (2 + index / 40) for index in range(241)]
    gain = [4 / (1 + 1j * f / 1e4) / (1 + 1j * f / 1e6) for f in frequency]
    write(folder, "loop.txt", {"frequency": frequency, "tre": [g.real for g in gain], "tim": [g.imag for g in gain]})
    write(folder, "loop_start.txt", {"vref": [0.6], "vref_op": [0.6], "vreg_op": [vreg_op], "vref_woken": [0.6],
                                     "vreg_woken": [vreg_woken], "en_first": [en_first]})


def test_loop_from_the_woken_state(tmp_path, capsys):
    write_loop(tmp_path, vreg_op=1.2004)
    code, figures = run(tmp_path, capsys, ["loop", "--woken"])
    assert code == 0
    assert "pm_deg" in figures and "ugf_khz" in figures


@pytest.mark.parametrize("change", [{"vreg_op": 1.2015}, {"vreg_op": 1.1985}, {"vreg_op": 0.3, "vreg_woken": 0.3},
                                    {"en_first": 1.7}])
def test_loop_from_a_wrong_start_fails(tmp_path, capsys, change):
    write_loop(tmp_path, **change)
    code, figures = run(tmp_path, capsys, ["loop", "--woken"])
    assert code == 1 and figures == {}
