import pytest

from elltag import spread


def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},V,schematic" for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")


def test_mean_and_sigma_per_corner(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, [("line_vreg_max", "tt sample 1", 1.20), ("line_vreg_max", "tt sample 2", 1.22),
                          ("line_vreg_max", "tt sample 3", 1.24), ("line_vreg_max", "fast sample 1", 1.25),
                          ("line_vreg_max", "fast sample 2", 1.21), ("line_vreg_min", "tt sample 1", 1.1),
                          ("line_vreg_max", "tt", 1.5)])
    result = spread.spread(values, ["line_vreg_max"])
    count, mean, sigma, least, greatest = result[("line_vreg_max", "tt")]
    assert (count, least, greatest) == (3, 1.20, 1.24)
    assert mean == pytest.approx(1.22)
    assert sigma == pytest.approx(0.02)
    assert result[("line_vreg_max", "fast")][2] == pytest.approx(0.04 / 2 ** 0.5)
    assert ("line_vreg_min", "tt") not in result


def test_missing_row_fails(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, [("line_vreg_max", "tt sample 1", 1.20), ("line_vreg_max", "tt sample 2", 1.22)])
    with pytest.raises(spread.SpreadError):
        spread.spread(values, ["line_vreg_min"])


def test_garbled_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, [("line_vreg_max", "tt sample 1", "1.2x"), ("line_vreg_max", "tt sample 2", 1.22)])
    with pytest.raises(spread.SpreadError):
        spread.spread(values, ["line_vreg_max"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(spread.SpreadError):
        spread.spread(tmp_path / "none.csv", ["line_vreg_max"])
