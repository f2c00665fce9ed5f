// elltag-supply envelope model

`include "disciplines.vams"

// Fitted parameters default to the typical corner's fit by the model bench,
// which sets them again at every corner. reverse_resistance, drive_rounding,
// linear_current, the enable, supply_knee, load_knee and current_rounding are
// fixed choices of the model, not fits.

// Smooth limits, exact far from the corner and differentiable through it
`define positive(x, width) (0.5 * ((x) + sqrt((x) * (x) + (width) * (width))))
`define softplus(x) (max((x), 0.0) + ln(1.0 + exp(-abs(x))))

// Rectifier as a Thevenin source that follows the available power, with Cs
// The envelope pin carries the open-circuit amplitude Va of the 73 ohm
// antenna, and the L-match is folded into the source. Vth rises linearly with
// the amplitude above a threshold, rounded over amplitude_rounding, because
// the core's current starts softly near -16 dBm.
module elltag_rectifier(envelope, vrect, vss);
  inout envelope, vrect, vss;
  electrical envelope, vrect, vss;

  parameter real antenna_resistance = 73 from (0:inf);
  parameter real reference_power = 100e-6 from (0:inf);
  parameter real thevenin_slope = 47.8 from (0:inf);
  parameter real threshold_power = 24.2e-6 from [0:inf);
  parameter real amplitude_rounding = 0.132 from (0:inf);
  parameter real thevenin_resistance = 1.02e6 from (0:inf);
  parameter real resistance_exponent = 0.042;
  parameter real drive_rounding = 0.01 from (0:inf);
  parameter real reverse_resistance = 1e9 from (0:inf);
  parameter real storage_capacitance = 2e-9 from [0:inf);

  real power, relative_amplitude, vth, rth, drive;

  analog begin
    // available power and its relative amplitude
    power = V(envelope, vss) * V(envelope, vss) / (8 * antenna_resistance);
    relative_amplitude = sqrt(power / reference_power + 1e-12);

    // open-circuit voltage above the threshold amplitude, and source resistance
    vth = thevenin_slope * `positive(relative_amplitude - sqrt(threshold_power / reference_power), amplitude_rounding);
    rth = thevenin_resistance * pow(power / reference_power + 1e-6, -resistance_exponent);

    // forward current only, then reverse leakage and Cs
    drive = vth - V(vrect, vss);
    I(vss, vrect) <+ `positive(drive, drive_rounding) / rth;
    I(vrect, vss) <+ V(vrect, vss) / reverse_resistance;
    I(vrect, vss) <+ ddt(storage_capacitance * V(vrect, vss));
  end
endmodule

// Shunt limiter as an exponential I-V around its knee
// Above linear_current the exponential goes on as its tangent, so that
// Newton steps from far above the knee land in one iteration.
module elltag_limiter(vrect, vss);
  inout vrect, vss;
  electrical vrect, vss;

  parameter real knee_voltage = 1.686 from (0:inf);
  parameter real knee_current = 10e-6 from (0:inf);
  parameter real slope_voltage = 1.05e-3 from (0:inf);
  parameter real linear_current = 1e-3 from (0:inf);
  parameter real leakage_conductance = 8.7e-8 from [0:inf);

  real exponent, linear_exponent, shunt;

  analog begin
    exponent = (V(vrect, vss) - knee_voltage) / slope_voltage;
    linear_exponent = ln(linear_current / knee_current);
    if (exponent < linear_exponent)
      shunt = knee_current * exp(exponent);
    else
      shunt = linear_current * (1 + exponent - linear_exponent);
    I(vrect, vss) <+ shunt + leakage_conductance * V(vrect, vss);
  end
endmodule

// LDO as a tracking source with dropout, quiescent current, CL and the tag logic's load
module elltag_ldo(vrect, vreg, en, vss);
  inout vrect, vreg, en, vss;
  electrical vrect, vreg, en, vss;

  // dropout_voltage is VRECT less VREG in full dropout at no load, since
  // output_resistance carries the load's share, so it can be near zero.
  parameter real regulated_voltage = 1.242 from (0:inf);
  parameter real line_regulation = 0.0216;
  parameter real line_reference = 1.6 from (0:inf);
  parameter real output_resistance = 1311 from (0:inf);
  parameter real dropout_voltage = -0.004;
  parameter real dropout_rounding = 0.025 from (0:inf);
  parameter real quiescent_current = 3.60e-6 from [0:inf);
  parameter real enable_threshold = 0.6 from (0:inf);
  parameter real enable_width = 0.05 from (0:inf);
  parameter real supply_knee = 0.1 from (0:inf);
  parameter real load_capacitance = 300e-12 from [0:inf);
  parameter real load_current = 10e-6 from [0:inf);
  parameter real load_knee = 0.1 from (0:inf);
  parameter real current_rounding = 0.1e-6 from (0:inf);

  real enabled, target, headroom, setpoint, pass;

  analog begin
    enabled = 0.5 * (1 + tanh((V(en, vss) - enable_threshold) / enable_width));

    // setpoint: the regulated level, or VRECT less the dropout where that is lower
    target = enabled * (regulated_voltage + line_regulation * (V(vrect, vss) - line_reference));
    headroom = V(vrect, vss) - dropout_voltage;
    setpoint = target - dropout_rounding * `softplus((target - headroom) / dropout_rounding);

    // pass device sources current only
    pass = `positive((setpoint - V(vreg, vss)) / output_resistance, current_rounding);
    I(vrect, vreg) <+ pass;

    // quiescent current, CL and load, each fading out near zero supply
    I(vrect, vss) <+ enabled * quiescent_current * tanh(V(vrect, vss) / supply_knee);
    I(vreg, vss) <+ ddt(load_capacitance * V(vreg, vss));
    I(vreg, vss) <+ load_current * tanh(V(vreg, vss) / load_knee);
  end
endmodule
