// Controller of kayak-hold: synchronous core on a switched rail and its always-on edge cells.
module kayak_ctrl (
  input  logic       CLK,
  input  logic       PD,
  input  logic       SAMPLE,
  input  logic       WARM,
  input  logic       HOT,
  input  logic [1:0] TRIM_TEST,
  output logic       TRACK,
  output logic       B_ON,
  output logic       B_DUMP,
  output logic       C_ON,
  output logic       C_DUMP,
  output logic       TEST_LO,
  output logic       TEST_HI,
  output logic       PRECHARGE,
  output logic       READY,
  output logic [1:0] ZONE
);

  // Every cell of this module sits on the always-on supply. The core sits on a rail
  // that a header cuts in power-down, so its outputs are clamped low here.

  // SWITCHED RAIL
  // The reset-release cell holds the core in reset until the rail has returned.
  logic reset_n;
  kayak_ctrl_rail rail (.PD, .RESET_N(reset_n));

  // CLOCK GATE
  // The clock is held high in power-down rather than low, so the release of PD can
  // never coincide with a rising edge at the flip-flops.
  logic clock;
  (* keep *) sg13g2_or2_1 clock_gate (.X(clock), .A(CLK), .B(PD));

  // TRACK GATING
  // The core's sample synchroniser takes TRACK, so SAMPLE never reaches the unpowered rail.
  (* keep *) sg13g2_nor2b_1 track_gate (.Y(TRACK), .A(PD), .B_N(SAMPLE));

  // SEARCH MODES
  logic trim_test_0_n, trim_test_1_n;
  (* keep *) sg13g2_inv_1 trim_test_0_inv (.Y(trim_test_0_n), .A(TRIM_TEST[0]));
  (* keep *) sg13g2_inv_1 trim_test_1_inv (.Y(trim_test_1_n), .A(TRIM_TEST[1]));
  (* keep *) sg13g2_nor3_1 test_lo_gate (.Y(TEST_LO), .A(TRIM_TEST[1]), .B(trim_test_0_n), .C(PD));
  (* keep *) sg13g2_nor3_1 test_hi_gate (.Y(TEST_HI), .A(trim_test_1_n), .B(TRIM_TEST[0]), .C(PD));

  // CORE
  logic core_leg_b, core_leg_c, core_leg_b_idle, core_leg_c_idle, core_precharge, core_ready;
  logic [1:0] core_zone;

  kayak_ctrl_core core (
    .clock, .reset_n, .sample(TRACK), .warm(WARM), .hot(HOT), .trim_test(TRIM_TEST),
    .leg_b(core_leg_b), .leg_c(core_leg_c), .leg_b_idle(core_leg_b_idle), .leg_c_idle(core_leg_c_idle),
    .precharge(core_precharge),
    .ready(core_ready), .zone(core_zone)
  );

  // LEGS
  kayak_ctrl_leg leg_b_pair (.select(core_leg_b), .idle(core_leg_b_idle), .PD, .on(B_ON), .dump(B_DUMP));
  kayak_ctrl_leg leg_c_pair (.select(core_leg_c), .idle(core_leg_c_idle), .PD, .on(C_ON), .dump(C_DUMP));

  // OUTPUT CLAMPS
  (* keep *) sg13g2_nor2b_1 precharge_clamp (.Y(PRECHARGE), .A(PD), .B_N(core_precharge));
  (* keep *) sg13g2_nor2b_1 ready_clamp (.Y(READY), .A(PD), .B_N(core_ready));
  (* keep *) sg13g2_nor2b_1 zone_1_clamp (.Y(ZONE[1]), .A(PD), .B_N(core_zone[1]));
  (* keep *) sg13g2_nor2b_1 zone_0_clamp (.Y(ZONE[0]), .A(PD), .B_N(core_zone[0]));

endmodule

module kayak_ctrl_leg (
  input  logic select,  // leg drain onto the OTA
  input  logic idle,    // neither side, the drain left floating
  input  logic PD,
  output logic on,
  output logic dump
);

  // BREAK-BEFORE-MAKE
  // Each side rises only after the other side's delayed copy is low, so the side being
  // switched off falls first and the drain is left floating for a few gate delays.
  logic on_blocked, dump_blocked, on_late, dump_late;

  (* keep *) sg13g2_nand2b_1 on_block (.Y(on_blocked), .A_N(PD), .B(select));
  (* keep *) sg13g2_or3_1 dump_block (.X(dump_blocked), .A(select), .B(PD), .C(idle));
  (* keep *) sg13g2_nor2_1 on_gate (.Y(on), .A(on_blocked), .B(dump_late));
  (* keep *) sg13g2_nor2_1 dump_gate (.Y(dump), .A(dump_blocked), .B(on_late));
  (* keep *) sg13g2_dlygate4sd3_1 on_delay (.X(on_late), .A(on));
  (* keep *) sg13g2_dlygate4sd3_1 dump_delay (.X(dump_late), .A(dump));

endmodule
