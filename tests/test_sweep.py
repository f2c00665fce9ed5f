import os

import pytest

from elltag import sweep
from elltag.model import ModelError


def write_corner(root, corner, charge_vreg=1.23):
    folder = os.path.join(root, corner, "spec", "model", corner)
    os.makedirs(folder)
    with open(os.path.join(folder, "sweep.csv"), "w") as handle:
        handle.write("dbm,vrect_v,vreg_v,iregulator_ua,end_to_end_pct\n")
        for dbm in range(-16, 1):
            handle.write(f"{dbm},1.69,1.23,13.6,{1.69 * 13.6e-6 / (1e-3 * 10 ** (dbm / 10)) * 100}\n")
    with open(os.path.join(folder, "charge.csv"), "w") as handle:
        handle.write("time_us,vrect_v,vreg_v\n")
        for step in range(101):
            time = 10.0 * step
            handle.write(f"{time},{1.69 * min(time / 400, 1)},{charge_vreg * min(time / 500, 1)}\n")
    with open(os.path.join(folder, "parameters.json"), "w") as handle:
        handle.write("{}")
    return folder


def test_charge_up_time_of_a_known_ramp(tmp_path):
    write_corner(str(tmp_path), "tt")
    _, _, _, charge_us = sweep.corner_records(str(tmp_path), "tt")
    assert charge_us == pytest.approx(490.0, abs=10.0)


def test_missing_corner_fails(tmp_path):
    with pytest.raises(ModelError):
        sweep.corner_records(str(tmp_path), "slow")


def test_garbled_sweep_table_fails(tmp_path):
    folder = write_corner(str(tmp_path), "fast")
    with open(os.path.join(folder, "sweep.csv"), "a") as handle:
        handle.write("1,1.6O,1.2,13.6,30\n")
    with pytest.raises(ModelError):
        sweep.corner_records(str(tmp_path), "fast")
