"""Envelope model bench and its fits"""
import argparse
import concurrent.futures
import json
import math
import os
import string
import subprocess
import sys

import numpy

from . import measure
from .measure import MeasureError
from .waveform import WaveformError, column, read_table

CARRIER_HZ = 915e6
CYCLES = 300
AVERAGED_CYCLES = 100
ANTENNA_OHM = 73.0
REFERENCE_W = 1e-4

FIT_POWERS_DBM = (-16, -12, -8, -4, 0)
FIT_PRESETS_V = (1.2, 1.55, 1.9)
AGREEMENT_DBM = -10
AGREEMENT_LOAD_OHM = 65e3
AGREEMENT_PRESETS_V = (1.3, 1.6)
SECANT_TOLERANCE_V = 10e-3
PIE_DBM = -6
PIE_DEPTH = 0.9
PIE_LOW_S = 3.3e-6
PIE_EDGE_S = 100e-9
PIE_START_S = 5e-6
PCE_DBM = -10
PCE_VRECT_V = 1.45
REGULATION_DBM = -13
VREG_TARGET_V = 1.2
LOAD_A = 10e-6
STEP_A = 20e-6
SWEEP_DBM = tuple(range(-16, 1))

LIMITER_FIT_A = (1e-6, 300e-6)
LIMITER_KNEE_A = 10e-6
LIMITER_LINEAR_A = 1e-3
LIMITER_LEAK_V = 1.45

PARALLEL_RUNS = 3
SPICE_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")


class ModelError(Exception):
    """A block run, a fit or a model figure failed, so the bench gives no figure."""


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def amplitude(dbm):
    """Open-circuit amplitude of the 73 ohm antenna source for an available power in dBm."""
    return math.sqrt(8 * ANTENNA_OHM * 1e-3 * 10 ** (dbm / 10))


# Decks on transistors

def _render(template, **fields):
    return string.Template(template).substitute(**fields)


def _partial(template, **fields):
    return string.Template(template).safe_substitute(**fields)


RECT_DECK = """elltag_supply model fit, rect_core at $dbm dBm from $preset V
.include $header
.include $netlist
.param pin_dbm = $dbm
.param vpreset = $preset
.param freq = 915e6
.param va = {sqrt(8 * 73 * 1e-3 * pwr(10, pin_dbm / 10))}
.param lm = 115n
.param rlm = {2 * 3.14159265 * freq * lm / 2 / 30}

* Antenna and L-match
VAP ANTP 0 dc 0 sin(0 {va / 2} {freq})
VAN ANTN 0 dc 0 sin(0 {-va / 2} {freq})
RAP ANTP LP1 36.5
RAN ANTN LN1 36.5
LMP LP1 LP2 {lm / 2}
LMN LN1 LN2 {lm / 2}
RLP LP2 RFP {rlm}
RLN LN2 RFN {rlm}

* Rectifier with the top level's matching and storage capacitors
XRECT RFP RFN VRECT 0 rect_core
XCM RFP RFN sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XCS VRECT 0 sky130_fd_pr__cap_mim_m3_1 w=1000 l=1000
CW_RFP RFP 0 15f
CW_RFN RFN 0 15f
$load

.ic v(VRECT) = {vpreset}
.include $root/bench/rect_presets.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vrect) @c.xcs.c1[i]
tran 20p $stop 0 20p
let icap = @c.xcs.c1[i]
wrdata $output vrect icap
.endc
.end
"""

LIMITER_DECK = """elltag_supply model fit, limiter I-V
.include $header
.include $netlist

* VRECT swept through 1 ohm
VSUP VSUPS 0 1.45
RSUP VSUPS VRECT 1
XLIM VRECT 0 GATE GATE limiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vrect) i(vsup)
dc VSUP 1.0 2.2 0.001
let ilim = -i(vsup)
wrdata $output vrect ilim
.endc
.end
"""

REGULATOR_DECK = """elltag_supply model fit, regulator dropout and quiescent current
.include $header
.include $netlist
.include $root/spice/regulator.spice
.include $root/build/seq/elltag_seq.spice

* VRECT through 100 ohm: 1.6 V, then a ramp down to 1.0 V from 26 us to 86 us
VSUP VSUPS 0 pwl(0 1.6 26u 1.6 86u 1.0)
RSUP VSUPS VRECT 100

XREG VRECT VREG EN PG 0 regulator

* EN rises at 1 us from a 1.2 V logic driver
VEN ENS 0 pulse(0 {ven} 1u 1n 1n 1 2)
REN ENS EN 1k

* Tag logic, 10 uA with 30 uA from 12 to 20 us
ILOAD VREG 0 10u
ISTEP VREG 0 pulse(0 20u 12u 1n 1n 8u 1)
CPG PG 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vrect) v(vreg) i(vsup)
tran 10n 86u 0 10n
let ivrect = -i(vsup)
wrdata $output vrect vreg ivrect
.endc
.end
"""


# Runs

class Runner:
    """Writes decks into one folder and runs them, at most PARALLEL_RUNS at a time."""

    def __init__(self, folder, header, netlist, root):
        self.folder = folder
        self.fields = {"header": header, "netlist": netlist, "root": root}
        for path in (header, netlist):
            if not os.path.isfile(path):
                raise ModelError(f"{path} does not exist")
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("\n".join(SPICE_INIT) + "\n")

    def _run(self, name, text):
        deck = os.path.join(self.folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write(text)
        environment = dict(os.environ, SPICE_USERINIT_DIR=self.folder, OMP_NUM_THREADS="1")
        with open(os.path.join(self.folder, f"{name}.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        with open(os.path.join(self.folder, f"{name}.log")) as log:
            errors = [line.strip() for line in log if "error" in line.lower() and "no error" not in line.lower()]
        if result.returncode != 0 or errors:
            reason = errors[0] if errors else f"exit status {result.returncode}"
            raise ModelError(f"ngspice run {name} failed: {reason}")
        return name

    def run(self, decks):
        """Run a dict of name to deck text, raising ModelError if any run fails."""
        filled = {name: _render(text, **self.fields) for name, text in decks.items()}
        with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            futures = {pool.submit(self._run, name, text): name for name, text in filled.items()}
            failures = []
            for future in concurrent.futures.as_completed(futures):
                try:
                    progress(f"ran {future.result()}")
                except ModelError as error:
                    failures.append(str(error))
        if failures:
            raise ModelError("; ".join(sorted(failures)))

    def table(self, name):
        return read_table(os.path.join(self.folder, name))


def rect_name(dbm, preset, loaded=False):
    sign = "m" if dbm < 0 else "p"
    return f"rect{'_load' if loaded else ''}_{sign}{abs(dbm):g}dbm_{preset * 1000:.0f}mv"


def rect_deck(dbm, preset, loaded=False):
    load = f"\n* Fixed load\nRLOAD VRECT 0 {AGREEMENT_LOAD_OHM:g}" if loaded else ""
    return _partial(RECT_DECK, dbm=f"{dbm:g}", preset=f"{preset:.6f}", load=load,
                    stop=f"{CYCLES / CARRIER_HZ:.6e}", output=rect_name(dbm, preset, loaded) + ".txt")


def rect_current(runner, dbm, preset, loaded=False):
    """Storage-capacitor current averaged over the last 100 of 300 carrier cycles."""
    table = runner.table(rect_name(dbm, preset, loaded) + ".txt")
    time, vrect = column(table, "time"), column(table, "vrect")
    stop = CYCLES / CARRIER_HZ
    if time[-1] < stop * (1 - 1e-6):
        raise ModelError(f"{rect_name(dbm, preset, loaded)} ends at {time[-1]:.4g} s, before {CYCLES} cycles")
    if abs(vrect[0] - preset) > 1e-3:
        raise ModelError(f"{rect_name(dbm, preset, loaded)} starts at {vrect[0]:.4f} V, not at its {preset:.3f} V preset")
    return measure.average(time, column(table, "icap"), stop - AVERAGED_CYCLES / CARRIER_HZ, stop)


def limiter_deck():
    return _partial(LIMITER_DECK, output="limiter.txt")


def regulator_deck():
    return _partial(REGULATOR_DECK, output="regulator.txt")


# Fits

def _positive(x, width):
    return 0.5 * (x + numpy.sqrt(x * x + width * width))


def rectifier_current(power, vrect, fit):
    """Output current of the model rectifier, as elltag_rectifier computes it."""
    relative = numpy.sqrt(numpy.asarray(power) / REFERENCE_W + 1e-12)
    vth = fit["thevenin_slope"] * _positive(relative - math.sqrt(fit["threshold_power"] / REFERENCE_W),
                                            fit["amplitude_rounding"])
    rth = fit["thevenin_resistance"] * (numpy.asarray(power) / REFERENCE_W + 1e-6) ** -fit["resistance_exponent"]
    return _positive(vth - numpy.asarray(vrect), RECTIFIER_FIXED["drive_rounding"]) / rth


def limiter_current(vrect, fit):
    """Current of the model limiter, as elltag_limiter computes it."""
    vrect = numpy.asarray(vrect, dtype=float)
    exponent = (vrect - fit["knee_voltage"]) / fit["slope_voltage"]
    linear = math.log(fit["linear_current"] / fit["knee_current"])
    shunt = numpy.where(exponent < linear, fit["knee_current"] * numpy.exp(numpy.minimum(exponent, linear)),
                        fit["linear_current"] * (1 + exponent - linear))
    return shunt + fit["leakage_conductance"] * vrect


def check_balance(model, envelope, vrect, supply):
    """Raise ModelError unless every operating point of a sweep balances the currents at VRECT.

    ngspice can accept an operating point that it has not solved, so the
    rectifier's current must equal what the limiter and regulator take.
    """
    power = numpy.asarray(envelope) ** 2 / (8 * ANTENNA_OHM)
    source = rectifier_current(power, vrect, model.rectifier) - numpy.asarray(vrect) / RECTIFIER_FIXED["reverse_resistance"]
    sink = limiter_current(vrect, model.limiter) + numpy.asarray(supply)
    miss = numpy.abs(source - sink)
    worst = int(numpy.argmax(miss - 0.01 * numpy.abs(source) - 20e-9))
    if miss[worst] > 0.01 * abs(source[worst]) + 20e-9:
        raise ModelError(f"the sweep point at {envelope[worst]:.4f} V envelope does not balance: "
                         f"{source[worst] * 1e6:.3f} uA in, {sink[worst] * 1e6:.3f} uA out")


RECTIFIER_FIXED = {"antenna_resistance": ANTENNA_OHM, "reference_power": REFERENCE_W,
                   "drive_rounding": 0.01, "reverse_resistance": 1e9}
AMPLITUDE_ROUNDING_MIN = 0.01


def fit_rectifier(points):
    """Thevenin parameters from (power W, VRECT preset, current A) points.

    The residual is the current error relative to the measured current, with a
    floor of 1 uA, so the weak points near the threshold still count.
    """
    if len(points) < 5:
        raise ModelError(f"the rectifier fit needs at least 5 points, got {len(points)}")
    power, vrect, current = (numpy.array(values, dtype=float) for values in zip(*points))
    if not numpy.all(numpy.isfinite(current)) or numpy.any(power <= 0):
        raise ModelError("the rectifier points are not finite")
    if numpy.max(current) <= 1e-6:
        raise ModelError("rect_core gives no current at any fit power")
    scale = numpy.maximum(numpy.abs(current), 1e-6)

    def unpack(x):
        return {"thevenin_slope": math.exp(x[0]), "threshold_power": REFERENCE_W * x[1] ** 2,
                "amplitude_rounding": x[4], "thevenin_resistance": math.exp(x[2]), "resistance_exponent": x[3]}

    def residual(x):
        return (rectifier_current(power, vrect, unpack(x)) - current) / scale

    # Start from a typical core: 25 V per unit amplitude above 0.4, 500 kohm
    x = numpy.array([math.log(25.0), 0.4, math.log(5e5), 0.1, 0.1])
    damping = 1e-3
    cost = float(numpy.sum(residual(x) ** 2))
    for _ in range(200):
        base = residual(x)
        jacobian = numpy.empty((len(base), len(x)))
        for k in range(len(x)):
            step = numpy.zeros(len(x))
            step[k] = 1e-6 * max(1.0, abs(x[k]))
            jacobian[:, k] = (residual(x + step) - base) / step[k]
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ base
        while True:
            delta = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal) + 1e-12), -gradient)
            trial = x + delta
            trial[1] = max(trial[1], 0.0)
            trial[4] = max(trial[4], AMPLITUDE_ROUNDING_MIN)
            trial_cost = float(numpy.sum(residual(trial) ** 2))
            if trial_cost < cost:
                x, cost, damping = trial, trial_cost, max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e8:
                break
        if damping > 1e8 or numpy.max(numpy.abs(delta)) < 1e-10:
            break
    fit = unpack(x)
    error = float(numpy.max(numpy.abs(residual(x))))
    if not all(math.isfinite(value) for value in fit.values()) or error > 0.5:
        raise ModelError(f"the rectifier fit does not converge (worst point {error * 100:.0f} % off)")
    return fit, error


def fit_limiter(vrect, current):
    """Knee voltage at 10 uA and the exponential slope between 1 and 300 uA, plus leakage at 1.45 V."""
    vrect, current = numpy.asarray(vrect), numpy.asarray(current)
    if len(vrect) < 3 or numpy.any(numpy.diff(vrect) <= 0):
        raise ModelError("the limiter sweep does not rise in VRECT")
    inside = (current >= LIMITER_FIT_A[0]) & (current <= LIMITER_FIT_A[1])
    if numpy.count_nonzero(inside) < 3:
        raise ModelError(f"the limiter sweep has {numpy.count_nonzero(inside)} points between "
                         f"{LIMITER_FIT_A[0] * 1e6:g} and {LIMITER_FIT_A[1] * 1e6:g} uA, too few for its knee")
    slope, intercept = numpy.polyfit(vrect[inside], numpy.log(current[inside]), 1)
    if slope <= 0:
        raise ModelError("the limiter current does not rise with VRECT")
    knee = (math.log(LIMITER_KNEE_A) - intercept) / slope
    if not vrect[0] < LIMITER_LEAK_V < vrect[-1]:
        raise ModelError("the limiter sweep does not reach 1.45 V")
    leakage = float(numpy.interp(LIMITER_LEAK_V, vrect, current))
    exponential = LIMITER_KNEE_A * math.exp((LIMITER_LEAK_V - knee) * slope)
    return {"knee_voltage": knee, "knee_current": LIMITER_KNEE_A, "slope_voltage": 1 / slope,
            "linear_current": LIMITER_LINEAR_A,
            "leakage_conductance": max(leakage - exponential, 0.0) / LIMITER_LEAK_V}


def _window_mean(time, values, start, stop):
    try:
        return measure.average(list(time), list(values), start, stop)
    except MeasureError as error:
        raise ModelError(str(error)) from error


def fit_regulator(time, vrect, vreg, ivrect):
    """Regulated level, load and line regulation, quiescent current and dropout of the regulator run."""
    time, vrect, vreg, ivrect = (numpy.asarray(values) for values in (time, vrect, vreg, ivrect))
    low_load = _window_mean(time, vreg, 24e-6, 25e-6)
    high_load = _window_mean(time, vreg, 18.5e-6, 19.5e-6)
    supply = _window_mean(time, vrect, 24e-6, 25e-6)
    if not 0.95 * VREG_TARGET_V < low_load < 1.05 * VREG_TARGET_V:
        raise ModelError(f"VREG is {low_load:.4f} V at 25 us, so the regulator did not wake")
    if high_load >= low_load:
        raise ModelError("VREG does not fall with the 20 uA load step")
    output_resistance = (low_load - high_load) / STEP_A
    quiescent = _window_mean(time, ivrect, 24e-6, 25e-6) - LOAD_A

    # Line regulation over the first 100 mV of the ramp
    ramp = time >= 27e-6
    ramp_vrect, ramp_vreg = vrect[ramp], vreg[ramp]
    upper = ramp_vrect >= supply - 0.1
    if numpy.count_nonzero(upper) < 3:
        raise ModelError("the VRECT ramp has too few points")
    line = float(numpy.polyfit(ramp_vrect[upper], ramp_vreg[upper], 1)[0])
    regulated = low_load + output_resistance * LOAD_A - line * (supply - 1.6)

    # Dropout: smooth minimum of the regulated level and VRECT less the dropout
    tracked = low_load + line * (ramp_vrect - supply)
    best = None
    for rounding in numpy.linspace(0.005, 0.1, 39):
        for dropout in numpy.linspace(-0.1, 0.4, 251):
            headroom = ramp_vrect - dropout - output_resistance * LOAD_A
            gap = (tracked - headroom) / rounding
            model = tracked - rounding * (numpy.maximum(gap, 0) + numpy.log1p(numpy.exp(-numpy.abs(gap))))
            error = float(numpy.max(numpy.abs(model - ramp_vreg)))
            if best is None or error < best[0]:
                best = (error, dropout, rounding)
    error, dropout, rounding = best
    if error > 0.03:
        raise ModelError(f"the dropout fit misses the regulator run by {error * 1e3:.1f} mV")
    return {"regulated_voltage": regulated, "line_regulation": line, "line_reference": 1.6,
            "output_resistance": output_resistance, "quiescent_current": quiescent,
            "dropout_voltage": dropout, "dropout_rounding": rounding}, error


CAPACITANCE_DECK = """elltag_supply model fit, VRECT and VREG node capacitance
.include $header
.include $netlist
.include $root/spice/elltag_supply.spice
.include $root/spice/regulator.spice
.include $root/build/seq/elltag_seq.spice

* Macro with EN low and VRECT driven at 1.6 V
* The antenna's own resistance gives the RF pins their DC path.
VRECT_A VRECTA 0 dc 1.6 ac 1
XA RFPA RFNA VRECTA VREGA 0 PGA 0 elltag_supply
RA_P RFPA 0 36.5
RA_N RFNA 0 36.5

* Macro with EN low, VRECT held at 1.6 V and VREG driven at 1.2 V
VRECT_B VRECTB 0 1.6
VREG_B VREGB 0 dc 1.2 ac 1
XB RFPB RFNB VRECTB VREGB 0 PGB 0 elltag_supply
RB_P RFPB 0 36.5
RB_N RFNB 0 36.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 $frequency $frequency
let crect = imag(-i(vrect_a)) / (2 * pi * frequency)
let creg = imag(-i(vreg_b)) / (2 * pi * frequency)
wrdata $output crect creg
.endc
.end
"""

CAPACITANCE_HZ = 100e3


def capacitance_deck():
    return _partial(CAPACITANCE_DECK, output="capacitance.txt", frequency=f"{CAPACITANCE_HZ:g}")


def fit_capacitance(table):
    """Storage and load capacitance of the macro's VRECT and VREG nodes."""
    crect, creg = column(table, "crect")[0], column(table, "creg")[0]
    for name, value in (("VRECT", crect), ("VREG", creg)):
        if not value > 0:
            raise ModelError(f"the {name} node capacitance is {value:g} F, not positive")
    return {"storage_capacitance": crect, "load_capacitance": creg}


# Model decks

MODEL_HEADER = """$title
.control
pre_osdi $osdi
.endc

* The limiter rises e-fold in about a millivolt, so VRECT needs a tight tolerance
.options reltol=1e-6

.model rectifier elltag_rectifier $rectifier
.model limiter elltag_limiter $limiter
.model ldo elltag_ldo $ldo

* Macro: rectifier with Cs, limiter, and LDO with CL and load
.subckt envelope_macro ENVELOPE VRECT VREG EN
NRECT ENVELOPE VRECT 0 rectifier
NLIM VRECT 0 limiter
VSUPPLY VRECT VLDO 0
NLDO VLDO VREG EN 0 ldo
.ends envelope_macro
"""


def _card(parameters):
    return " ".join(f"{name}={value:.9g}" for name, value in parameters.items())


class Model:
    """The fitted parameters of one corner, and decks that run the compiled model."""

    def __init__(self, rectifier, limiter, ldo, osdi):
        self.rectifier, self.limiter, self.ldo, self.osdi = rectifier, limiter, ldo, osdi

    def header(self, title):
        return _render(MODEL_HEADER, title=title, osdi=self.osdi, rectifier=_card(self.rectifier),
                       limiter=_card(self.limiter), ldo=_card(self.ldo))

    def parameters(self):
        return {"rectifier": self.rectifier, "limiter": self.limiter, "ldo": self.ldo}


def agreement_model_deck(model):
    return model.header("elltag_supply model, rectifier with Cs and 65 kohm at -10 dBm") + f"""
VENV ENVELOPE 0 {amplitude(AGREEMENT_DBM):.9g}
NRECT ENVELOPE VRECT 0 rectifier
RLOAD VRECT 0 {AGREEMENT_LOAD_OHM:g}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata agreement_model.txt v(vrect)
.endc
.end
"""


SWEEP_STEPS = 400


def pce_model_deck(model):
    return model.header("elltag_supply model, rectifier into a fixed VRECT at -10 dBm") + f"""
VENV ENVELOPE 0 {amplitude(PCE_DBM):.9g}
NRECT ENVELOPE VRECT 0 rectifier
VHOLD VRECT 0 {PCE_VRECT_V:g}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let irect = i(vhold)
wrdata pce_model.txt irect
.endc
.end
"""


def sweep_deck(model):
    """DC sweep of the envelope amplitude from -16 to 0 dBm, EN driven high."""
    start, stop = amplitude(SWEEP_DBM[0]), amplitude(SWEEP_DBM[-1])
    return model.header("elltag_supply model, power sweep from -16 to 0 dBm") + f"""
VENV ENVELOPE 0 {start:.9g}
X1 ENVELOPE VRECT VREG EN envelope_macro

* EN from a 1.2 V logic driver
VEN ENS 0 {VREG_TARGET_V}
REN ENS EN 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VENV {start:.9g} {stop:.9g} {(stop - start) / SWEEP_STEPS:.9g}
let iregulator = i(v.x1.vsupply)
wrdata sweep.txt v(vrect) v(vreg) iregulator
.endc
.end
"""


def pie_envelope():
    """PWL of the envelope amplitude through one PIE low pulse at -6 dBm."""
    high = amplitude(PIE_DBM)
    low = (1 - PIE_DEPTH) * high
    fall_end = PIE_START_S + PIE_EDGE_S
    rise_start = fall_end + PIE_LOW_S
    points = [(0, high), (PIE_START_S, high), (fall_end, low), (rise_start, low), (rise_start + PIE_EDGE_S, high)]
    return " ".join(f"{time:.6e} {value:.9g}" for time, value in points)


PIE_STOP_S = PIE_START_S + 20e-6


def pie_deck(model):
    return model.header("elltag_supply model, Gen2 PIE low pulse at -6 dBm") + f"""
* Envelope: one low pulse of a 6.25 us Tari, 90 % depth
* The pulse holds full depth for {PIE_LOW_S * 1e6:g} us between {PIE_EDGE_S * 1e9:g} ns edges, so it is
* slightly longer than {PIE_LOW_S * 1e6:g} us at its 50 % points, which errs towards more droop.
VENV ENVELOPE 0 pwl({pie_envelope()})
X1 ENVELOPE VRECT VREG EN envelope_macro

* EN from a 1.2 V logic driver
VEN ENS 0 {VREG_TARGET_V}
REN ENS EN 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n {PIE_STOP_S:.6e} 0 10n
wrdata pie.txt v(envelope) v(vrect) v(vreg)
.endc
.end
"""


CHARGE_STOP_S = 1e-3


def charge_deck(model):
    return model.header("elltag_supply model, charge-up from zero at -10 dBm with EN tied to VRECT") + f"""
* Field on at t = 0 with a 100 ns edge
VENV ENVELOPE 0 pwl(0 0 100n {amplitude(PCE_DBM):.9g})
X1 ENVELOPE VRECT VREG VRECT envelope_macro
.ic v(vrect) = 0 v(vreg) = 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100n {CHARGE_STOP_S:.6e} uic
wrdata charge.txt v(envelope) v(vrect) v(vreg)
.endc
.end
"""


# Figures

def secant(first, second):
    """Zero crossing of the line through two (VRECT, current) points."""
    (v0, i0), (v1, i1) = first, second
    if not all(math.isfinite(value) for value in (v0, i0, v1, i1)):
        raise ModelError("a secant point is not finite")
    if v1 == v0 or i1 == i0:
        raise ModelError("the secant points give no slope")
    return v0 - i0 * (v1 - v0) / (i1 - i0)


def pce(vrect, current, dbm):
    """DC power into VRECT over the antenna's available power, in percent.

    With the rectifier's output current this is the rectifier's power
    conversion efficiency; with the current that the regulator and its load
    take, it is the end-to-end efficiency, in which the limiter's share counts
    as lost.
    """
    return vrect * current / (1e-3 * 10 ** (dbm / 10)) * 100


def movement(table, start, stop):
    """Peak-to-peak VREG from the pulse's start to the end of the run."""
    time, vreg = column(table, "time"), column(table, "v(vreg)")
    try:
        low, high = measure.extremes(time, vreg, start, stop)
    except MeasureError as error:
        raise ModelError(str(error)) from error
    return high - low


def settle_time(table, tolerance=0.02):
    """First time after which VREG stays within tolerance of its final value."""
    time, vreg = column(table, "time"), column(table, "v(vreg)")
    final = vreg[-1]
    if not 0.95 * VREG_TARGET_V < final < 1.05 * VREG_TARGET_V:
        raise ModelError(f"VREG ends the charge-up at {final:.4f} V, not regulated")
    for index in range(len(vreg) - 1, -1, -1):
        if abs(vreg[index] - final) > tolerance * final:
            return time[index + 1]
    return time[0]


# Bench

def _dbm_power(dbm):
    return 1e-3 * 10 ** (dbm / 10)


def _table(runner, name):
    try:
        return runner.table(name)
    except WaveformError as error:
        raise ModelError(str(error)) from error


def fit_blocks(runner):
    """Run the block decks and fit the model's parameters; returns the model and the agreement points."""
    decks = {rect_name(dbm, preset): rect_deck(dbm, preset) for dbm in FIT_POWERS_DBM for preset in FIT_PRESETS_V}
    decks.update({rect_name(AGREEMENT_DBM, preset, True): rect_deck(AGREEMENT_DBM, preset, True)
                  for preset in AGREEMENT_PRESETS_V})
    decks[rect_name(PCE_DBM, PCE_VRECT_V)] = rect_deck(PCE_DBM, PCE_VRECT_V)
    decks.update({"limiter": limiter_deck(), "regulator": regulator_deck(), "capacitance": capacitance_deck()})
    progress(f"running {len(decks)} block decks, {PARALLEL_RUNS} at a time")
    runner.run(decks)

    # Fit the rectifier at powers other than -10 dBm
    points = [(_dbm_power(dbm), preset, rect_current(runner, dbm, preset))
              for dbm in FIT_POWERS_DBM for preset in FIT_PRESETS_V]
    for power, preset, current in points:
        progress(f"rect_core {10 * math.log10(power / 1e-3):+.0f} dBm at {preset:.2f} V: {current * 1e6:.3f} uA")
    rectifier, error = fit_rectifier(points)
    progress(f"rectifier fit, worst point {error * 100:.2f} % off: {_card(rectifier)}")

    limiter_table = _table(runner, "limiter.txt")
    limiter = fit_limiter(column(limiter_table, "vrect"), column(limiter_table, "ilim"))
    progress(f"limiter fit: {_card(limiter)}")

    regulator_table = _table(runner, "regulator.txt")
    ldo, error = fit_regulator(*(column(regulator_table, name) for name in ("time", "vrect", "vreg", "ivrect")))
    progress(f"regulator fit, dropout curve within {error * 1e3:.1f} mV: {_card(ldo)}")

    capacitance = fit_capacitance(_table(runner, "capacitance.txt"))
    progress(f"node capacitance: {_card(capacitance)}")

    rectifier = dict(RECTIFIER_FIXED, **rectifier, storage_capacitance=capacitance["storage_capacitance"])
    ldo = dict(ldo, load_capacitance=capacitance["load_capacitance"], load_current=LOAD_A)
    agreement = [(preset, rect_current(runner, AGREEMENT_DBM, preset, True)) for preset in AGREEMENT_PRESETS_V]
    pce_current = rect_current(runner, PCE_DBM, PCE_VRECT_V)
    progress(f"rect_core {PCE_DBM:+d} dBm at {PCE_VRECT_V:.2f} V: {pce_current * 1e6:.3f} uA, "
             f"PCE {pce(PCE_VRECT_V, pce_current, PCE_DBM):.2f} %")
    return rectifier, limiter, ldo, agreement, pce_current


def transistor_vrect(runner, agreement):
    """VRECT at which the Cs current of the loaded core crosses zero, by a secant on three runs."""
    guess = secant(*agreement)
    if not 0.5 < guess < 2.5:
        raise ModelError(f"the secant on the loaded core gives {guess:.3f} V, outside any working VRECT")
    guess = round(guess, 4)
    progress(f"loaded core: first secant at {guess:.4f} V")
    runner.run({rect_name(AGREEMENT_DBM, guess, True): rect_deck(AGREEMENT_DBM, guess, True)})
    third = (guess, rect_current(runner, AGREEMENT_DBM, guess, True))
    nearest = min(agreement, key=lambda point: abs(point[0] - guess))
    crossing = secant(nearest, third)
    for preset, current in agreement + [third]:
        progress(f"loaded core at {preset:.4f} V: Cs current {current * 1e6:+.4f} uA")
    if abs(crossing - guess) > SECANT_TOLERANCE_V:
        raise ModelError(f"the last secant moves VRECT by {abs(crossing - guess) * 1e3:.1f} mV, "
                         "so three runs have not found the crossing")
    return crossing


def model_figures(runner, model):
    runner.run({"agreement_model": agreement_model_deck(model), "pce_model": pce_model_deck(model),
                "pie": pie_deck(model), "sweep": sweep_deck(model), "charge": charge_deck(model)})
    vrect_model = column(_table(runner, "agreement_model.txt"), "v(vrect)")[0]
    source = float(rectifier_current(_dbm_power(AGREEMENT_DBM), vrect_model, model.rectifier))
    if abs(source - vrect_model / AGREEMENT_LOAD_OHM) > 0.01 * abs(source) + 20e-9:
        raise ModelError(f"the model's loaded rectifier at {vrect_model:.4f} V gives {source * 1e6:.3f} uA, "
                         f"not the {vrect_model / AGREEMENT_LOAD_OHM * 1e6:.3f} uA that 65 kohm takes")

    rectifier_out = column(_table(runner, "pce_model.txt"), "irect")[0]
    expected = float(rectifier_current(_dbm_power(PCE_DBM), PCE_VRECT_V, model.rectifier))
    if not abs(rectifier_out - expected) <= 0.01 * abs(expected) + 20e-9:
        raise ModelError(f"the model rectifier gives {rectifier_out * 1e6:.3f} uA into {PCE_VRECT_V} V, "
                         f"not the {expected * 1e6:.3f} uA of its equations")
    progress(f"model rectifier at {PCE_DBM:+d} dBm into {PCE_VRECT_V:.2f} V: {rectifier_out * 1e6:.3f} uA, "
             f"PCE {pce(PCE_VRECT_V, rectifier_out, PCE_DBM):.2f} %")

    pie = _table(runner, "pie.txt")
    before = measure.value_at(column(pie, "time"), column(pie, "v(vreg)"), PIE_START_S)
    if not 0.95 * VREG_TARGET_V < before < 1.05 * VREG_TARGET_V:
        raise ModelError(f"VREG is {before:.4f} V before the PIE pulse, not regulated")
    pie_mv = movement(pie, PIE_START_S, PIE_STOP_S) * 1e3
    pie_low = measure.extremes(column(pie, "time"), column(pie, "v(vrect)"), PIE_START_S, PIE_STOP_S)[0]
    progress(f"PIE pulse: VREG {before:.4f} V before, moves {pie_mv:.3f} mV, VRECT falls to {pie_low:.4f} V")

    sweep = _table(runner, "sweep.txt")
    envelope, vrect, vreg, supply = (numpy.array(column(sweep, name))
                                     for name in ("v-sweep", "v(vrect)", "v(vreg)", "iregulator"))
    check_balance(model, envelope, vrect, supply)
    rows = []
    for dbm in SWEEP_DBM:
        at = amplitude(dbm)
        point = [float(numpy.interp(at, envelope, values)) for values in (vrect, vreg, supply)]
        rows.append({"dbm": dbm, "vrect_v": point[0], "vreg_v": point[1], "iregulator_ua": point[2] * 1e6,
                     "end_to_end_pct": pce(point[0], point[2], dbm)})
        progress(f"sweep {dbm:+d} dBm: VRECT {point[0]:.4f} V, VREG {point[1]:.4f} V, "
                 f"regulator {point[2] * 1e6:.3f} uA, end to end {rows[-1]['end_to_end_pct']:.2f} %")
    by_power = {row["dbm"]: row for row in rows}

    charge = _table(runner, "charge.txt")
    charge_time = settle_time(charge)
    progress(f"charge-up: VREG within 2 % of {column(charge, 'v(vreg)')[-1]:.4f} V after {charge_time * 1e6:.1f} us")
    return {"vrect_model": vrect_model, "vreg_pie_mv": pie_mv, "pie_vrect_low": pie_low,
            "pce_pct": pce(PCE_VRECT_V, rectifier_out, PCE_DBM),
            "pce_end_to_end_pct": by_power[PCE_DBM]["end_to_end_pct"],
            "vreg_m13_err_pct": abs(by_power[REGULATION_DBM]["vreg_v"] - VREG_TARGET_V) / VREG_TARGET_V * 100,
            "chargeup_us": charge_time * 1e6, "sweep": rows, "charge": charge}


def _write_csv(path, names, rows):
    with open(path, "w") as handle:
        handle.write(",".join(names) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.9g}" for value in row) + "\n")


def bench(folder, header, netlist, root, osdi):
    if not os.path.isfile(osdi):
        raise ModelError(f"{osdi} does not exist (make model)")
    runner = Runner(folder, header, netlist, root)
    rectifier, limiter, ldo, agreement, pce_current = fit_blocks(runner)
    vrect_transistor = transistor_vrect(runner, agreement)
    model = Model(rectifier, limiter, ldo, osdi)
    figures = model_figures(runner, model)
    error = abs(figures["vrect_model"] - vrect_transistor) / vrect_transistor * 100
    progress(f"VRECT at -10 dBm into 65 kohm: {vrect_transistor:.4f} V on transistors, "
             f"{figures['vrect_model']:.4f} V on the model")

    # Keep the fitted parameters and the model's records beside the runs
    with open(os.path.join(folder, "parameters.json"), "w") as handle:
        json.dump(model.parameters(), handle, indent=2)
    names = ["dbm", "vrect_v", "vreg_v", "iregulator_ua", "end_to_end_pct"]
    _write_csv(os.path.join(folder, "sweep.csv"), names, [[row[name] for name in names] for row in figures["sweep"]])
    charge = figures["charge"]
    _write_csv(os.path.join(folder, "charge.csv"), ["time_us", "vrect_v", "vreg_v"],
               zip([t * 1e6 for t in column(charge, "time")], column(charge, "v(vrect)"), column(charge, "v(vreg)")))

    return {"vrect_err_pct": error, "vreg_pie_mv": figures["vreg_pie_mv"], "pce_pct": figures["pce_pct"],
            "pce_transistor_pct": pce(PCE_VRECT_V, pce_current, PCE_DBM),
            "pce_end_to_end_pct": figures["pce_end_to_end_pct"],
            "vreg_m13_err_pct": figures["vreg_m13_err_pct"], "vrect_transistor_v": vrect_transistor,
            "vrect_model_v": figures["vrect_model"], "pie_vrect_min_v": figures["pie_vrect_low"],
            "chargeup_us": figures["chargeup_us"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m elltag.model")
    parser.add_argument("command", choices=["bench"])
    parser.add_argument("--osdi", default="build/model/elltag_env.osdi")
    arguments = parser.parse_args(argv)
    try:
        environment = {name: os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    except KeyError as error:
        print(f"model: {error.args[0]} is not set, so there is nothing to simulate", file=sys.stderr)
        return 1
    try:
        figures = bench(environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                        os.getcwd(), os.path.abspath(arguments.osdi))
    except (ModelError, WaveformError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
