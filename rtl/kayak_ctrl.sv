// Wake-up sequencer, zone debouncer and bias leg steering for kayak-hold.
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
  output logic       READY,
  output logic [1:0] ZONE
);

  // WAKE-UP SCHEDULE (count after each CLK edge while READY is low)
  // Cycles are counted from the first CLK edge after PD falls, so READY rises on the
  // 19th edge, 18 to 19 us after the release at 1 MHz and never before VOUT is settled.
  localparam logic [4:0] SETTLE_END = 5'd9;   // 2 synchroniser plus 6 detector cycles
  localparam logic [4:0] OTA_START  = 5'd11;
  localparam logic [4:0] OTA_END    = 5'd18;
  localparam logic [2:0] CONFIRM    = 3'b110; // low bits hold the first reading

  // OPERATION (count while READY is high)
  localparam logic [2:0] AGREE_END  = 3'd7;   // eighth agreeing reading
  localparam logic [3:0] IDLE_END   = 4'd15;  // sixteenth cycle without a SAMPLE edge

  // CLOCK GATE
  // The clock is held high in power-down rather than low, so the release of PD can
  // never coincide with a rising edge at the flip-flops.
  logic clock;
  (* keep *) sg13g2_or2_1 clock_gate (.X(clock), .A(CLK), .B(PD));

  // STATE
  logic warm_meta, warm_sync;
  logic hot_meta, hot_sync;
  logic sample_meta, sample_sync, sample_last;
  logic zone_b_off, zone_c_on;                // mid after reset
  logic ready;
  logic [4:0] count;

  logic zone_b_off_next, zone_c_on_next, ready_next;
  logic [4:0] count_next;

  // READINGS
  // HOT without WARM is taken as hot, the safe side for the OTA's settling.
  logic read_b_off, read_c_on, read_differs, read_side, sample_edge, search;

  assign read_b_off   = hot_sync;
  assign read_c_on    = !hot_sync && !warm_sync;
  assign read_differs = read_b_off != zone_b_off || read_c_on != zone_c_on;
  assign read_side    = zone_b_off ? warm_sync : hot_sync;  // which of the two other zones
  assign sample_edge  = sample_sync != sample_last;
  assign search       = TRIM_TEST == 2'b01 || TRIM_TEST == 2'b10;

  // NEXT STATE
  // In operation count[4] marks a debounced zone waiting to be applied. Until then
  // count[3] is the side of the candidate and count[2:0] its agreeing readings; while
  // waiting, count[3:0] counts cycles since the last SAMPLE edge. A waiting zone is not
  // kept: the reading at the applying edge is taken, and a reading of the present zone
  // cancels it.
  always_comb begin
    zone_b_off_next = zone_b_off;
    zone_c_on_next  = zone_c_on;
    ready_next      = ready;
    count_next      = count + 5'd1;

    if (!ready) begin
      if (count[4:2] == CONFIRM) begin
        if ({read_b_off, read_c_on} == count[1:0]) begin
          {zone_b_off_next, zone_c_on_next} = count[1:0];
          count_next = OTA_START;
        end else begin
          count_next = {CONFIRM, read_b_off, read_c_on};
        end
      end else if (count == SETTLE_END) begin
        count_next = {CONFIRM, read_b_off, read_c_on};
      end else if (count == OTA_END) begin
        ready_next = 1'b1;
        count_next = '0;
      end
    end else if (search || !read_differs) begin
      count_next = '0;
    end else if (!count[4]) begin
      if (count[2:0] == '0 || count[3] != read_side)
        count_next = {2'b00, read_side, 3'd1};
      else if (count[2:0] == AGREE_END)
        count_next = {4'b1000, !sample_edge};
    end else if ((count[3:0] == '0 && !sample_last) || (count[3:0] == IDLE_END && !sample_edge)) begin
      // second edge after the synchronised SAMPLE fall, or SAMPLE idle
      zone_b_off_next = read_b_off;
      zone_c_on_next  = read_c_on;
      count_next = '0;
    end else if (sample_edge) begin
      count_next = 5'b10000;
    end

    if (search) begin
      zone_b_off_next = 1'b0;
      zone_c_on_next  = 1'b0;
    end
  end

  // REGISTERS
  always_ff @(posedge clock or posedge PD) begin
    if (PD) begin
      {warm_meta, warm_sync, hot_meta, hot_sync} <= '0;
      {sample_meta, sample_sync, sample_last}    <= '0;
      {zone_b_off, zone_c_on, ready}             <= '0;
      count <= '0;
    end else begin
      {warm_meta, warm_sync} <= {WARM, warm_meta};
      {hot_meta, hot_sync}   <= {HOT, hot_meta};
      {sample_meta, sample_sync, sample_last} <= {SAMPLE, sample_meta, sample_sync};
      zone_b_off <= zone_b_off_next;
      zone_c_on  <= zone_c_on_next;
      ready      <= ready_next;
      count      <= count_next;
    end
  end

  // LEGS
  kayak_ctrl_leg leg_b (.select(!zone_b_off), .PD, .on(B_ON), .dump(B_DUMP));
  kayak_ctrl_leg leg_c (.select(zone_c_on),   .PD, .on(C_ON), .dump(C_DUMP));

  // OUTPUTS
  // TRIM_TEST = 11 is taken as normal operation.
  assign TRACK   = SAMPLE && !PD;
  assign TEST_LO = TRIM_TEST == 2'b01 && !PD;
  assign TEST_HI = TRIM_TEST == 2'b10 && !PD;
  assign READY   = ready;
  assign ZONE    = search ? {hot_sync, warm_sync} : {zone_b_off, !zone_b_off && !zone_c_on};

endmodule

module kayak_ctrl_leg (
  input  logic select,  // leg drain onto the OTA
  input  logic PD,
  output logic on,
  output logic dump
);

  // BREAK-BEFORE-MAKE
  // Each side rises only after the other side's delayed copy is low, so the side being
  // switched off falls first and the drain is left floating for a few gate delays.
  logic on_blocked, dump_blocked, on_late, dump_late;

  assign on_blocked   = !select || PD;
  assign dump_blocked = select || PD;

  (* keep *) sg13g2_nor2_1 on_gate (.Y(on), .A(on_blocked), .B(dump_late));
  (* keep *) sg13g2_nor2_1 dump_gate (.Y(dump), .A(dump_blocked), .B(on_late));
  (* keep *) sg13g2_dlygate4sd3_1 on_delay (.X(on_late), .A(on));
  (* keep *) sg13g2_dlygate4sd3_1 dump_delay (.X(dump_late), .A(dump));

endmodule
