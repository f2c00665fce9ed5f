// Sequencer logic testbench

`timescale 1ns / 1ps

module seq_tb;

  logic en_h, ref_ok, pg_raw;
  logic bgr_en, cmp_en, ldo_en, dis, pg;

  elltag_seq dut (.*);
  seq_analog_model model (.*);

  int failures = 0;
  int unknown_outputs = 0;
  bit armed = 1'b0;
  bit hold_ldo = 1'b0;
  realtime ldo_fall_ns = -1.0;
  realtime dis_rise_ns = -1.0;
  realtime power_down_ns;
  realtime limit_ns;

  // Count and report a failed check
  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("seq_tb: FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // Poll a condition in 1 ns steps until it holds or the time runs out
  `define WAIT_UNTIL(condition, timeout_ns) \
    limit_ns = $realtime + (timeout_ns); \
    while (!(condition) && $realtime < limit_ns) #1;

  // Tell 0 and 1 from X and Z
  // Icarus 13 gives $isunknown of a concatenation or a select as 1, so each bit is compared instead.
  function automatic bit known(input logic value);
    return (value === 1'b0) || (value === 1'b1);
  endfunction

  function automatic int unknown_count(input logic [4:0] values);
    int count;
    count = 0;
    for (int i = 0; i < 5; i++) if (!known(values[i])) count++;
    return count;
  endfunction

  // Count the outputs that are not 0 or 1
  task automatic reset_test(input string when);
    int unknown;
    unknown = unknown_count({bgr_en, cmp_en, ldo_en, dis, pg});
    unknown_outputs += unknown;
    $display("seq_tb: reset test %s: bgr_en %b cmp_en %b ldo_en %b dis %b pg %b, %0d unknown",
             when, bgr_en, cmp_en, ldo_en, dis, pg, unknown);
    check({bgr_en, cmp_en, ldo_en, dis, pg} === 5'b00010, "outputs after reset are not bgr_en 0, cmp_en 0, ldo_en 0, dis 1, pg 0");
    check(dut.ref_seen === 1'b0, "REF_SEEN is not clear after reset");
  endtask

  // Wait for the regulator to come back with PG
  task automatic expect_restart(input string what, input real timeout_us);
    realtime start_ns;
    start_ns = $realtime;
    `WAIT_UNTIL(ref_ok === 1'b1, timeout_us * 1000.0)
    check(ref_ok === 1'b1, {what, ": REF_OK did not return"});
    #100;
    check(ldo_en === 1'b1, {what, ": ldo_en is not high 100 ns after REF_OK"});
    check(dis === 1'b0, {what, ": dis is still high with REF_OK"});
    `WAIT_UNTIL(pg === 1'b1, timeout_us * 1000.0)
    check(pg === 1'b1, {what, ": PG did not return"});
    $display("seq_tb: %s: PG high %0.2f us later, VREG %0.3f V", what, ($realtime - start_ns) / 1000.0, model.vreg);
  endtask

  // Check the invariants between the 1 ns steps of the stimulus
  bit [5:0] violated = '0;
  bit [5:0] now_violated;
  initial begin
    #0.5;
    forever begin
      if (armed) begin
        now_violated[0] = unknown_count({bgr_en, cmp_en, ldo_en, dis, pg}) != 0;
        now_violated[1] = (ldo_en === 1'b1) && (dis === 1'b1);
        now_violated[2] = (bgr_en !== en_h) || (cmp_en !== en_h);
        now_violated[3] = (pg === 1'b1) && !(en_h === 1'b1 && ref_ok === 1'b1 && pg_raw === 1'b1 && ldo_en === 1'b1);
        now_violated[4] = (dis === 1'b1) && (en_h === 1'b1);
        now_violated[5] = hold_ldo && (ldo_en !== 1'b1);
        for (int i = 0; i < 6; i++) if (now_violated[i] && !violated[i]) begin
          case (i)
            0: check(0, $sformatf("an output is unknown: bgr_en %b cmp_en %b ldo_en %b dis %b pg %b", bgr_en, cmp_en, ldo_en, dis, pg));
            1: check(0, "ldo_en and dis are high together");
            2: check(0, "bgr_en or cmp_en does not follow EN_H");
            3: check(0, "PG is high without EN_H, REF_OK, PG_RAW and ldo_en");
            4: check(0, "dis is high with EN_H");
            5: check(0, "ldo_en fell while it must hold");
          endcase
        end
        violated = now_violated;
      end
      #1;
    end
  end

  // Order the power-down edges
  always @(negedge ldo_en) ldo_fall_ns = $realtime;
  always @(posedge dis) begin
    dis_rise_ns = $realtime;
    if (armed) check(ldo_en === 1'b0, "dis rose before ldo_en fell");
  end

  // Stop a bench that hangs
  initial begin
    #3000000;
    check(0, "the bench ran past 3 ms");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  real vreg_at_fall;
  int widths_ns[7] = '{1, 10, 50, 100, 1000, 5000, 10000};

  initial begin
    // Reset test at power-up, with REF_OK and PG_RAW unknown
    #5;
    check(!known(ref_ok) && !known(pg_raw), "the model does not start with REF_OK and PG_RAW unknown");
    reset_test("at power-up, EN low");
    #20;
    armed = 1'b1;

    // Cold start, EN tied to VRECT
    $display("seq_tb: cold start, VRECT 0 to 1.7 V in 20 us, EN tied to VRECT");
    fork
      model.ramp_vrect(1.7, 20000.0);
      begin
        `WAIT_UNTIL(en_h === 1'b1, 20000.0)
        check(en_h === 1'b1, "cold start: EN_H did not rise with VRECT");
        $display("seq_tb: cold start: EN_H high at VRECT %0.2f V", model.vrect);
        check(ldo_en === 1'b0 && pg === 1'b0, "cold start: ldo_en or PG high before REF_OK");
      end
    join
    expect_restart("cold start", 30.0);
    check(model.vreg > 1.17 && model.vreg < 1.23, "cold start: VREG is not regulated");

    // Field gap, REF_OK dips while EN_H stays high
    $display("seq_tb: field gap, VRECT sags to 1.25 V for 3 us");
    hold_ldo = 1'b1;
    model.ramp_vrect(1.25, 1000.0);
    #3000;
    check(ref_ok === 1'b0, "field gap: REF_OK did not dip, so the case is not exercised");
    check(pg === 1'b0, "field gap: PG is high while REF_OK is low");
    check(pg_raw === 1'b1, "field gap: PG_RAW fell, so PG is not tested on REF_OK alone");
    model.ramp_vrect(1.7, 2000.0);
    `WAIT_UNTIL(ref_ok === 1'b1, 1000.0)
    check(ref_ok === 1'b1, "field gap: REF_OK did not return with VRECT");
    `WAIT_UNTIL(pg === 1'b1, 1000.0)
    check(pg === 1'b1, "field gap: PG did not return");
    hold_ldo = 1'b0;
    $display("seq_tb: field gap: ldo_en held, PG back, VREG %0.3f V", model.vreg);

    // Brown-out, VRECT sinks to 1.0 V and recovers
    $display("seq_tb: brown-out, VRECT 1.7 to 1.0 V in 40 us");
    vreg_at_fall = -1.0;
    fork
      model.ramp_vrect(1.0, 40000.0);
      begin
        `WAIT_UNTIL(pg === 1'b0, 40000.0)
        vreg_at_fall = model.vreg;
      end
    join
    check(pg === 1'b0, "brown-out: PG is still high at VRECT 1.0 V");
    check(vreg_at_fall >= 1.14, $sformatf("brown-out: PG fell at VREG %0.3f V, below 1.14 V", vreg_at_fall));
    $display("seq_tb: brown-out: PG fell at VREG %0.3f V", vreg_at_fall);
    model.ramp_vrect(1.7, 5000.0);
    expect_restart("brown-out recovery", 20.0);

    // EN low pulses from a host at 1.2 V
    model.en_drive = 1'b1;
    model.en_tied = 1'b0;
    #100;
    foreach (widths_ns[i]) begin
      $display("seq_tb: EN low pulse of %0d ns", widths_ns[i]);
      model.en_drive = 1'b0;
      #(widths_ns[i] - 0.5);
      if (widths_ns[i] >= 10) check(ldo_en === 1'b0 && pg === 1'b0 && dis === 1'b1,
                                    $sformatf("EN low %0d ns: ldo_en, PG or dis wrong inside the pulse", widths_ns[i]));
      #0.5;
      model.en_drive = 1'b1;

      // Every pulse that enbuf passes holds the outputs off for enbuf's hold time
      if (widths_ns[i] >= 10) begin
        #(model.HoldNs / 2.0);
        check(bgr_en === 1'b0 && ldo_en === 1'b0 && pg === 1'b0,
              $sformatf("EN low %0d ns: bgr_en, ldo_en or PG high inside enbuf's hold", widths_ns[i]));
      end
      `WAIT_UNTIL(model.en_h === 1'b1, 1000.0)
      check(model.en_h === 1'b1, $sformatf("EN low %0d ns: EN_H did not return", widths_ns[i]));
      expect_restart($sformatf("EN low %0d ns", widths_ns[i]), 20.0);
      #2000;
      check(ldo_en === 1'b1 && pg === 1'b1 && dis === 1'b0,
            $sformatf("EN low %0d ns: a state is stuck off 2 us after PG", widths_ns[i]));
    end

    // Overvoltage, a high die's VREG passes the upper threshold
    $display("seq_tb: overvoltage, VREG set to 1.28 V");
    model.vreg_set = 1.28;
    `WAIT_UNTIL(model.vreg > 1.255, 1000.0)
    #100;
    check(model.vreg > 1.25, "overvoltage: VREG did not pass 1.25 V, so the case is not exercised");
    check(pg_raw === 1'b0, "overvoltage: PG_RAW is high above the window");
    check(pg === 1'b0, "overvoltage: PG is high above the window");
    model.vreg_set = 1.2;
    `WAIT_UNTIL(pg === 1'b1, 10000.0)
    check(pg === 1'b1, "overvoltage: PG did not return inside the window");
    $display("seq_tb: overvoltage: PG low above the window and back at VREG %0.3f V", model.vreg);

    // Power-down, EN low from the host
    $display("seq_tb: power-down, EN low");
    power_down_ns = $realtime;
    model.en_drive = 1'b0;
    #(model.FilterNs + 1);
    check(ldo_en === 1'b0, "power-down: ldo_en still high 1 ns after enbuf's filter");
    check(dis === 1'b1, "power-down: dis not high 1 ns after enbuf's filter");
    check(pg === 1'b0, "power-down: PG still high");
    check(ldo_fall_ns >= power_down_ns && dis_rise_ns >= ldo_fall_ns, "power-down: dis rose before ldo_en fell");
    #5000;
    check(model.vreg < 0.1, $sformatf("power-down: VREG %0.3f V, not discharged 5 us after EN", model.vreg));
    check(ref_ok === 1'b0, "power-down: REF_OK still high with the bandgap off");
    $display("seq_tb: power-down: VREG %0.3f V after 5 us", model.vreg);

    // Reset test again, with REF_OK and PG_RAW forced unknown
    armed = 1'b0;
    force model.ref_ok = 1'bx;
    force model.pg_raw = 1'bx;
    #10;
    reset_test("after power-down, EN low, REF_OK and PG_RAW unknown");
    release model.ref_ok;
    release model.pg_raw;
    #20;
    armed = 1'b1;

    // VRECT collapse with the regulator running
    $display("seq_tb: VRECT collapse, 1.7 V to 0 in 2 us, EN tied to VRECT");
    model.en_tied = 1'b1;
    expect_restart("restart before collapse", 20.0);
    vreg_at_fall = -1.0;
    fork
      model.ramp_vrect(0.0, 2000.0);
      begin
        `WAIT_UNTIL(pg === 1'b0, 2000.0)
        vreg_at_fall = model.vreg;
      end
    join
    check(vreg_at_fall >= 1.14, $sformatf("VRECT collapse: PG fell at VREG %0.3f V, below 1.14 V", vreg_at_fall));
    #5000;
    check({en_h, ldo_en, dis, pg} === 4'b0010, "VRECT collapse: not left with EN_H 0, ldo_en 0, dis 1, PG 0");
    $display("seq_tb: VRECT collapse: PG fell at VREG %0.3f V", vreg_at_fall);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
