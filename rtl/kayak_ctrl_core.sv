// Synchronous core of the kayak-hold controller: wake-up sequencer and zone debouncer.
module kayak_ctrl_core (
  input  logic       clock,
  input  logic       reset_n,     // from the reset-release cell on the switched rail
  input  logic       sample,      // TRACK, the SAMPLE pin gated by not-PD
  input  logic       warm,
  input  logic       hot,
  input  logic [1:0] trim_test,
  output logic       leg_b,       // leg B onto the OTA
  output logic       leg_c,       // leg C onto the OTA
  output logic       leg_b_idle,  // leg B off, its drain left floating
  output logic       leg_c_idle,
  output logic       precharge,   // zone core wake aid
  output logic       ready,
  output logic [1:0] zone
);

  // WAKE-UP SCHEDULE (count after each clock edge while ready is low)
  // Cycles are counted from the first clock edge after the reset release, so ready rises
  // on the 19th edge, 18 to 19 us after the release at 1 MHz and never before VOUT is settled.
  localparam logic [4:0] PRECHARGE_END = 5'd3; // zone core aid from reset to the third edge
  localparam logic [4:0] SETTLE_END = 5'd9;   // 2 synchroniser plus 6 detector cycles
  localparam logic [4:0] OTA_START  = 5'd11;
  localparam logic [4:0] OTA_END    = 5'd18;
  localparam logic [2:0] CONFIRM    = 3'b110; // low bits hold the first reading

  // OPERATION (count while ready is high)
  localparam logic [2:0] AGREE_END  = 3'd7;   // eighth agreeing reading
  localparam logic [3:0] IDLE_END   = 4'd15;  // sixteenth cycle without a sample edge

  // STATE
  logic warm_meta, warm_sync;
  logic hot_meta, hot_sync;
  logic sample_meta, sample_sync, sample_last;
  logic search_meta, search;                  // search decode, synchronised
  logic zone_b_off, zone_c_on;                // mid after reset
  logic parked;                               // unused legs off, drains floating
  logic [4:0] count;

  logic zone_b_off_next, zone_c_on_next, ready_next;
  logic [4:0] count_next;

  // READINGS
  // HOT without WARM is taken as hot, the safe side for the OTA's settling.
  logic read_b_off, read_c_on, read_differs, read_side, sample_edge, search_pins, confirmed;

  assign read_b_off   = hot_sync;
  assign read_c_on    = !hot_sync && !warm_sync;
  assign read_differs = read_b_off != zone_b_off || read_c_on != zone_c_on;
  assign read_side    = zone_b_off ? warm_sync : hot_sync;  // which of the two other zones
  assign sample_edge  = sample_sync != sample_last;
  assign search_pins  = trim_test == 2'b01 || trim_test == 2'b10;
  assign confirmed    = !ready && count[4:2] == CONFIRM && {read_b_off, read_c_on} == count[1:0];

  // NEXT STATE
  // In operation count[4] marks a debounced zone waiting to be applied. Until then
  // count[3] is the side of the candidate and count[2:0] its agreeing readings; while
  // waiting, count[3:0] counts cycles since the last sample edge. A waiting zone is not
  // kept: the reading at the applying edge is taken, and a reading of the present zone
  // cancels it.
  always_comb begin
    zone_b_off_next = zone_b_off;
    zone_c_on_next  = zone_c_on;
    ready_next      = ready;
    count_next      = count + 5'd1;

    if (!ready) begin
      if (count[4:2] == CONFIRM) begin
        if (confirmed) begin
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
        count_next = {1'b0, read_side, 3'd1};
      else if (count[2:0] == AGREE_END)
        count_next = {4'b1000, !sample_edge};
    end else if ((count[3:0] == '0 && !sample_last) || (count[3:0] == IDLE_END && !sample_edge)) begin
      // second edge after the synchronised sample fall, or sample idle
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
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      {warm_meta, warm_sync, hot_meta, hot_sync} <= '0;
      {sample_meta, sample_sync, sample_last}    <= '0;
      {search_meta, search}                      <= '0;
      {zone_b_off, zone_c_on, ready, parked}     <= '0;
      count <= '0;
    end else begin
      {warm_meta, warm_sync} <= {warm, warm_meta};
      {hot_meta, hot_sync}   <= {hot, hot_meta};
      {sample_meta, sample_sync, sample_last} <= {sample, sample_meta, sample_sync};
      {search_meta, search}  <= {search_pins, search_meta};
      zone_b_off <= zone_b_off_next;
      zone_c_on  <= zone_c_on_next;
      ready      <= ready_next;
      count      <= count_next;
      if (!ready)
        parked <= !search && (parked || confirmed);
      else if (!sample_sync && !sample_last)
        parked <= !search && !read_differs;
    end
  end

  // LEG PARKING
  // A leg the zone does not use is switched off, its drain left floating. Each park and
  // unpark kicks the bias line and moves VOUT by some 5 mV for 1 to 2 us. The wake-up
  // therefore parks on the edge that confirms its reading, with the zone, eight cycles
  // before ready, so the OTA settles from both together. In operation a leg runs into its
  // dump again while a new zone is debounced, at least eight cycles before it is steered
  // onto the OTA, and is parked once the reading agrees again. Those moves are made only
  // from the fourth clock edge after a sample fall to the second after the next rise,
  // after the SAR has taken the held value and about 3 us or more before the next one is
  // held. With SAMPLE held high the legs stay as they are.
  assign leg_b_idle = parked && zone_b_off;
  assign leg_c_idle = parked && !zone_c_on;

  // OUTPUTS
  assign leg_b = !zone_b_off;
  assign precharge = !ready && count < PRECHARGE_END;
  assign leg_c = zone_c_on;
  assign zone  = search ? {hot_sync, warm_sync} : {zone_b_off, !zone_b_off && !zone_c_on};

endmodule
