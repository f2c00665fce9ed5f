import pytest

from elltag import thresholds
from elltag.waveform import WaveformError

VDD = 1.45
STEP_V = 0.5e-3


def ramp_record(path, rises_up, falls_up, rises_down, falls_down, ref_ok=True):
    """Write a ramp of VREG from 1.12 V to 1.30 V and back, with PG_RAW toggled at the given VREG levels."""
    up = [1.12 + index * STEP_V for index in range(361)]
    levels = [1.12] * 5 + up + up[-2::-1]
    peak = 5 + len(up) - 1
    rows, state = [], 0
    for index, vreg in enumerate(levels):
        if index <= peak:
            events = [(level, 1) for level in rises_up] + [(level, 0) for level in falls_up]
            passed = [(level, value) for level, value in events if level <= vreg]
        else:
            events = [(level, 1) for level in rises_down] + [(level, 0) for level in falls_down]
            passed = [(level, value) for level, value in events if level >= vreg]
        if passed:
            state = max(passed)[1] if index <= peak else min(passed)[1]
        else:
            state = 0
        rows.append((index * 1e-6, VDD, vreg, 0.598, state * VDD, VDD if ref_ok else 0.0))
    lines = ["time vrect vreg vref pg_raw ref_ok"] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(path):
    return thresholds.trip_points(thresholds.read_table(str(path)), VDD)


def test_known_crossings(tmp_path):
    print("checking a ramp with one crossing at each trip point")
    record = ramp_record(tmp_path / "ramp.txt", [1.1665], [1.2550], [1.2510], [1.1600])
    figures = measure(record)
    assert figures["rise_v"] == pytest.approx(1.1665, abs=STEP_V)
    assert figures["ov_trip_v"] == pytest.approx(1.2550, abs=STEP_V)
    assert figures["ov_release_v"] == pytest.approx(1.2510, abs=STEP_V)
    assert figures["fall_v"] == pytest.approx(1.1600, abs=STEP_V)
    assert figures["vref_v"] == pytest.approx(0.598)


def test_chatter_picks_the_conservative_crossing(tmp_path):
    print("checking chatter at every trip point")
    record = ramp_record(tmp_path / "ramp.txt", [1.1650, 1.1680, 1.2550], [1.1660, 1.2540, 1.2560],
                         [1.2520, 1.2500, 1.1610], [1.2510, 1.1620, 1.1600])
    figures = measure(record)
    assert figures["rise_v"] == pytest.approx(1.1680, abs=STEP_V)
    assert figures["ov_trip_v"] == pytest.approx(1.2540, abs=STEP_V)
    assert figures["ov_release_v"] == pytest.approx(1.2500, abs=STEP_V)
    assert figures["fall_v"] == pytest.approx(1.1620, abs=STEP_V)


def test_release_below_trip_and_above(tmp_path):
    print("checking an overvoltage release below the trip and one above it")
    below = measure(ramp_record(tmp_path / "below.txt", [1.1665], [1.2550], [1.2500], [1.1600]))
    above = measure(ramp_record(tmp_path / "above.txt", [1.1665], [1.2500], [1.2550], [1.1600]))
    assert below["ov_release_v"] < below["ov_trip_v"]
    assert above["ov_release_v"] > above["ov_trip_v"]
    assert above["ov_trip_v"] == pytest.approx(1.2500, abs=STEP_V)
    assert above["ov_release_v"] == pytest.approx(1.2550, abs=STEP_V)


def test_fall_above_rise_and_below(tmp_path):
    print("checking a falling point below the rising point and one above it")
    normal = measure(ramp_record(tmp_path / "normal.txt", [1.1665], [1.2550], [1.2510], [1.1600]))
    inverted = measure(ramp_record(tmp_path / "inverted.txt", [1.1600], [1.2550], [1.2510], [1.1665]))
    assert normal["fall_v"] < normal["rise_v"]
    assert inverted["fall_v"] == pytest.approx(1.1665, abs=STEP_V)
    assert inverted["rise_v"] == pytest.approx(1.1600, abs=STEP_V)


def test_no_overvoltage_trip_fails(tmp_path):
    print("checking that a ramp without an overvoltage trip gives no figure")
    record = ramp_record(tmp_path / "ramp.txt", [1.1665], [], [], [1.1600])
    with pytest.raises(thresholds.ThresholdError):
        measure(record)


def test_bandgap_off_fails(tmp_path):
    print("checking that a ramp with REF_OK low gives no figure")
    record = ramp_record(tmp_path / "ramp.txt", [1.1665], [1.2550], [1.2510], [1.1600], ref_ok=False)
    with pytest.raises(thresholds.ThresholdError):
        measure(record)


def test_missing_record_fails(tmp_path):
    print("checking that a missing record fails")
    with pytest.raises(WaveformError):
        measure(tmp_path / "none.txt")
    assert thresholds.main(["--dir", str(tmp_path), "--vdd", str(VDD)]) == 1


def test_garbled_record_fails(tmp_path):
    print("checking that a garbled record fails")
    record = ramp_record(tmp_path / "pg_thresholds.txt", [1.1665], [1.2550], [1.2510], [1.1600])
    lines = record.read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[2], "1.2x")
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        measure(record)
    assert thresholds.main(["--dir", str(tmp_path), "--vdd", str(VDD)]) == 1
