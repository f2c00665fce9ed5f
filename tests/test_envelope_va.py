import math
import os
import re
import subprocess

import pytest

from elltag import model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECTIFIER = {"thevenin_slope": 40.0, "threshold_power": 25e-6, "amplitude_rounding": 0.1,
             "thevenin_resistance": 8e5, "resistance_exponent": 0.05}
LIMITER = {"knee_voltage": 1.69, "knee_current": 10e-6, "slope_voltage": 2e-3, "linear_current": 1e-3,
           "leakage_conductance": 5e-8}
LDO = {"regulated_voltage": 1.24, "line_regulation": 0.02, "line_reference": 1.6, "output_resistance": 1.3e3,
       "dropout_voltage": 0.05, "dropout_rounding": 0.02, "quiescent_current": 3.6e-6, "load_current": 10e-6}


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    output = str(tmp_path_factory.mktemp("osdi") / "elltag_env.osdi")
    subprocess.run(["openvaf", "--target_cpu", "generic", os.path.join(ROOT, "model", "elltag_env.va"), "-o", output],
                   check=True, capture_output=True)
    return output


def operating_point(osdi, folder, body, vectors):
    deck = os.path.join(folder, "check.sp")
    with open(deck, "w") as handle:
        handle.write(f"""elltag_env check
.control
pre_osdi {osdi}
.endc
.options reltol=1e-6
.model rectifier elltag_rectifier {model._card(RECTIFIER)}
.model limiter elltag_limiter {model._card(LIMITER)}
.model ldo elltag_ldo {model._card(LDO)}
{body}
.control
set num_threads=1
op
print {" ".join(vectors)}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, check=True)
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*(\S+) = (\S+)\s*", line)
        if match and match.group(1).lower() in vectors:
            values[match.group(1).lower()] = float(match.group(2))
    assert set(values) == {vector.lower() for vector in vectors}, result.stdout
    return values


def test_rectifier_current_follows_its_equation(osdi, tmp_path):
    body = f"VENV ENV 0 {model.amplitude(-10):.9g}\nVOUT OUT 0 1.5\nNRECT ENV OUT 0 rectifier"
    values = operating_point(osdi, str(tmp_path), body, ["i(vout)"])
    expected = float(model.rectifier_current(100e-6, 1.5, RECTIFIER)) - 1.5 / 1e9
    assert values["i(vout)"] == pytest.approx(expected, rel=1e-4)


def test_limiter_current_at_and_above_its_knee(osdi, tmp_path):
    body = "VKNEE KNEE 0 1.69\nNKNEE KNEE 0 limiter\nVHIGH HIGH 0 1.70\nNHIGH HIGH 0 limiter"
    values = operating_point(osdi, str(tmp_path), body, ["i(vknee)", "i(vhigh)"])
    assert -values["i(vknee)"] == pytest.approx(10e-6 + 5e-8 * 1.69, rel=1e-5)
    assert -values["i(vhigh)"] == pytest.approx(1e-3 * (1 + 5 - math.log(100)) + 5e-8 * 1.70, rel=1e-5)
    assert -values["i(vhigh)"] == pytest.approx(float(model.limiter_current(1.70, LIMITER)), rel=1e-5)


def test_ldo_regulates_and_drops_out(osdi, tmp_path):
    body = ("VEN EN 0 1.2\n"
            "VHIGH HIGH 0 1.7\nNHIGH HIGH REGHIGH EN 0 ldo\n"
            "VLOW LOW 0 1.0\nNLOW LOW REGLOW EN 0 ldo")
    values = operating_point(osdi, str(tmp_path), body, ["v(reghigh)", "v(reglow)", "i(vhigh)"])
    assert values["v(reghigh)"] == pytest.approx(1.24 + 0.02 * 0.1 - 1.3e3 * 10e-6, abs=0.2e-3)
    assert values["v(reglow)"] == pytest.approx(1.0 - 0.05 - 1.3e3 * 10e-6, abs=2e-3)
    assert -values["i(vhigh)"] == pytest.approx(13.6e-6, rel=1e-3)
