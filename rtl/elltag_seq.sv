// elltag-supply power sequencer

module elltag_seq (
    input  logic en_h,
    input  logic ref_ok,
    input  logic pg_raw,
    output logic bgr_en,
    output logic cmp_en,
    output logic ldo_en,
    output logic dis,
    output logic pg
);

  logic ref_seen;

  // REF_SEEN is a latch set by the level of REF_OK and cleared while EN_H is
  // low. The kit's reset latch is placed by hand because synthesis folds an
  // inferred reset into gate logic, which races D against GATE when EN_H rises.
  sky130_fd_sc_hd__dlrtp_1 u_ref_seen (
      .D      (1'b1),
      .GATE   (ref_ok),
      .RESET_B(en_h),
      .Q      (ref_seen)
  );

  assign bgr_en = en_h;
  assign cmp_en = en_h;
  assign ldo_en = en_h & ref_seen;

  // dis is a NOR of EN_H and the ldo_en net, placed by hand. Synthesis would
  // reduce ~en_h & ~ldo_en to ~en_h, since ldo_en implies en_h, and dis could
  // then rise before ldo_en has fallen.
  sky130_fd_sc_hd__nor2_1 u_dis (
      .A(en_h),
      .B(ldo_en),
      .Y(dis)
  );

  assign pg     = en_h & ref_seen & ref_ok & pg_raw;

endmodule
