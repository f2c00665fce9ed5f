// Analog blocks around the sequencer

`timescale 1ns / 1ps

module seq_analog_model (
    input  logic bgr_en,
    input  logic cmp_en,
    input  logic ldo_en,
    input  logic dis,
    output logic en_h,
    output logic ref_ok,
    output logic pg_raw
);

  // Time step of the model
  localparam real StepNs = 10.0;

  // enbuf
  // EN_H falls once EN has been low for FilterNs, and then rises only once
  // EN has been high for HoldNs, the least of the sign-off corners.
  localparam real EnThresholdV = 0.6;
  localparam real LogicMinV = 0.9;
  localparam int FilterNs = 6;
  localparam int HoldNs = 330;

  // bandgap
  localparam real SettleNs = 8000.0;
  localparam real ForgetNs = 100.0;
  localparam real HeadroomRiseV = 1.32;
  localparam real HeadroomFallV = 1.28;

  // ldo, with 10 uA of load on CL = 300 pF
  localparam real DropoutV = 0.05;
  localparam real RampVPerNs = 1.2 / 3000.0;
  localparam real LoadVPerNs = 10.0e-6 / 300.0e-12 * 1.0e-9;
  localparam real DischargeNs = 200.0;

  // pgcomp
  localparam real PgRiseV = 1.170;
  localparam real PgFallV = 1.155;
  localparam real OverRiseV = 1.250;
  localparam real OverFallV = 1.240;

  // Sources that the testbench sets
  real vrect = 0.0;
  real ven = 1.2;
  real vreg_set = 1.2;
  bit en_tied = 1'b1;
  bit en_drive = 1'b0;

  // Internal state
  real vreg = 0.0;
  real en_pin;
  bit en_in = 1'b0;
  int low_ns = 0;
  int high_ns = 0;
  real on_ns = 0.0;
  real off_ns = 0.0;
  bit headroom = 1'b0;
  bit window_low_ok = 1'b0;
  bit over = 1'b0;

  // Translate EN into the VRECT domain
  always @* begin
    en_pin = en_tied ? vrect : (en_drive ? ven : 0.0);
    en_in = (en_pin > EnThresholdV) && (vrect > LogicMinV);
  end

  // Filter EN and hold EN_H low, in 1 ns steps
  always #1 begin
    if (en_in) begin
      low_ns = 0;
      if (high_ns < HoldNs) high_ns++;
      if (high_ns >= HoldNs) en_h = 1'b1;
    end else begin
      if (low_ns < FilterNs) low_ns++;
      if (low_ns >= FilterNs) begin
        en_h = 1'b0;
        high_ns = 0;
      end
    end
  end

  // Keep REF_OK and PG_RAW unknown until the first step, as at power-up
  initial begin
    en_pin = 0.0;
    en_h = 1'b0;
    ref_ok = 1'bx;
    pg_raw = 1'bx;
    forever #(StepNs) step();
  end

  task automatic step();
    real target;

    // Run the bandgap's settling timer and headroom canary
    if (bgr_en === 1'b1) begin
      on_ns += StepNs;
      off_ns = 0.0;
    end else begin
      off_ns += StepNs;
      if (off_ns >= ForgetNs) on_ns = 0.0;
    end
    if (vrect >= HeadroomRiseV) headroom = 1'b1;
    else if (vrect < HeadroomFallV) headroom = 1'b0;
    ref_ok = (on_ns >= SettleNs) && headroom;

    // Move VREG
    target = (vreg_set < vrect - DropoutV) ? vreg_set : vrect - DropoutV;
    if (ldo_en === 1'b1 && vreg < target) vreg += (RampVPerNs * StepNs < target - vreg) ? RampVPerNs * StepNs : target - vreg;
    else if (ldo_en === 1'b1) vreg -= (LoadVPerNs * StepNs < vreg - target) ? LoadVPerNs * StepNs : vreg - target;
    else vreg -= LoadVPerNs * StepNs;
    if (dis === 1'b1) vreg -= vreg * StepNs / DischargeNs;
    if (vreg < 0.0) vreg = 0.0;

    // Compare VREG with the window
    if (vreg >= PgRiseV) window_low_ok = 1'b1;
    else if (vreg < PgFallV) window_low_ok = 1'b0;
    if (vreg > OverRiseV) over = 1'b1;
    else if (vreg < OverFallV) over = 1'b0;
    pg_raw = (cmp_en === 1'b1) && window_low_ok && !over;
  endtask

  // Ramp VRECT linearly
  task automatic ramp_vrect(input real target, input real duration_ns);
    real start;
    int steps;
    start = vrect;
    steps = (duration_ns < 1.0) ? 1 : $rtoi(duration_ns);
    for (int i = 1; i <= steps; i++) begin
      #1 vrect = start + (target - start) * i / steps;
    end
  endtask

endmodule
