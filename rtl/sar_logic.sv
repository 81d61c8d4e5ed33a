// SAR conversion control

`timescale 1ns / 1ps

module sar_logic (
    input  logic        clk,
    input  logic        pd,
    input  logic        speed,
    input  logic        cmp_outp,
    output logic        sample,
    output logic        cmp_clk,
    output logic        sp2,
    output logic        sp3,
    output logic        sp4,
    output logic        sp5,
    output logic [11:0] up_p,
    output logic [11:0] dn_p,
    output logic [11:0] up_n,
    output logic [11:0] dn_n,
    output logic [9:0]  code,
    output logic        done
);

  // Group index: 0-3 H0-H3, 4-7 L0-L3, 8-11 D0-D3
  localparam int H = 0;
  localparam int L = 4;
  localparam int D = 8;

  // Release of power-down. The two flops run on the root clock, which the
  // root gate passes while the reset is held and pd is low.
  logic sync_first, rst_n;
  logic gclk;

  always_ff @(posedge gclk or posedge pd)
    if (pd) {rst_n, sync_first} <= 2'b00;
    else    {rst_n, sync_first} <= {sync_first, 1'b1};

  // Cycle counter on the root clock. It holds 15 through the idle cycles of
  // slow mode, and again for the one cycle that wakes the root clock.
  logic [3:0] cycle;
  logic [3:0] cycle_next;
  logic       slow;
  logic       resting;

  assign cycle_next = resting ? cycle : cycle + 4'd1;

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) cycle <= 4'd0;
    else        cycle <= cycle_next;

  // Rest after each conversion in slow mode, from cycle 15 to the wake edge
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n)       resting <= 1'b0;
    else if (resting) resting <= 1'b0;
    else              resting <= slow && (cycle_next == 4'd15);

  // Idle counter, a ripple divider that is cleared outside the rest. Only its
  // first stage sees the 32 MHz clock. It counts the 111 idle cycles after
  // cycle 15, and the wake cycle that follows repeats cycle 15 with sample rising.
  logic [6:0] rest_count;
  logic       wake;

  always_ff @(posedge clk or negedge resting)
    if (!resting) rest_count[0] <= 1'b0;
    else          rest_count[0] <= !rest_count[0];

  for (genvar stage = 1; stage < 7; stage++) begin : rest_divider
    always_ff @(negedge rest_count[stage-1] or negedge resting)
      if (!resting) rest_count[stage] <= 1'b0;
      else          rest_count[stage] <= !rest_count[stage];
  end

  // The ripple settles within the high phase, while the gate's latch is shut.
  assign wake = (rest_count == 7'd111);

  // Root clock gate. pd gates it off, so nothing but the gate toggles in power-down.
  logic active_next;

  assign active_next = rst_n ? (!resting || wake) : !pd;

  clock_gate root_gate (.clk(clk), .enable(active_next), .gclk(gclk));

  // Comparator clock, cycles 4 to 13 only
  logic compare_next;

  assign compare_next = (cycle_next >= 4'd4) && (cycle_next <= 4'd13);

  clock_gate compare_gate (.clk(gclk), .enable(compare_next), .gclk(cmp_clk));

  // Sampling switch: rises at the falling edge of the cycle before a
  // conversion (cycle 15 outside the rest, or cycle 0 after power-down) and
  // falls at the falling edge of cycle 3.
  always_ff @(negedge gclk or negedge rst_n)
    if (!rst_n) sample <= 1'b0;
    else        sample <= (cycle <= 4'd2) || (cycle == 4'd15 && !resting);

  // Top-plate switches on falling edges
  always_ff @(negedge gclk or negedge rst_n)
    if (!rst_n) begin
      sp2 <= 1'b0;
      sp4 <= 1'b0;
      sp5 <= 1'b1;
    end else begin
      sp4 <= (cycle >= 4'd3) && (cycle <= 4'd12);
      sp2 <= (cycle >= 4'd4) && (cycle <= 4'd12);
      sp5 <= (cycle <  4'd3) || (cycle == 4'd15);
    end

  // Bridge ground switch on rising edges, opens ahead of sp2 and closes ahead of sp5
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) sp3 <= 1'b1;
    else        sp3 <= (cycle_next < 4'd4) || (cycle_next == 4'd15);

  // Step of the conversion, one falling edge behind the cycle counter
  logic [3:0] step;

  always_ff @(negedge gclk or negedge rst_n)
    if (!rst_n) step <= 4'd15;
    else        step <= cycle;

  // Decisions at the falling edges of the comparator clock, MSB first
  logic [9:0] decision;

  always_ff @(negedge cmp_clk or negedge rst_n)
    if (!rst_n)
      decision <= 10'd0;
    else
      for (int bit_index = 0; bit_index < 10; bit_index++)
        if (cycle == 4'd13 - 4'(bit_index))
          decision[bit_index] <= cmp_outp;

  // Output code and the speed of the next period, clocked once a conversion
  logic result_clk;

  clock_gate result_gate (.clk(gclk), .enable(cycle == 4'd13), .gclk(result_clk));

  always_ff @(posedge result_clk or negedge rst_n)
    if (!rst_n) begin
      code <= 10'd0;
      slow <= 1'b0;
    end else begin
      code <= decision;
      slow <= !speed;
    end

  // done rises half a cycle after code changes, so either edge of done finds code settled
  always_ff @(negedge gclk or negedge rst_n)
    if (!rst_n) done <= 1'b0;
    else        done <= (cycle == 4'd14);

  // Bottom-plate levels from the decisions so far
  logic       msb;
  logic [8:0] lower;
  logic       converting;

  assign msb        = decision[9];
  assign converting = (step >= 4'd4) && (step <= 4'd13);

  // A later decision moves the tracking side down when it is above the higher side
  always_comb
    for (int bit_index = 0; bit_index < 9; bit_index++)
      lower[bit_index] = decision[bit_index] ^ msb;

  logic [11:0] up_high, dn_high, up_track, dn_track;

  always_comb begin
    up_high  = 12'b0000_0000_1111;
    dn_high  = 12'b0000_1111_0000;
    up_track = 12'b0000_0000_1111;
    dn_track = 12'b0000_1111_0000;

    if (converting) begin
      // Higher side: H0-H3 to vss at cycle 4
      up_high[H+3:H] = 4'b0000;
      dn_high[H+3:H] = 4'b1111;

      // Tracking side: one half to vcm at cycle 5
      if (step >= 4'd5) begin
        if (lower[8]) up_track[H+3:H] = 4'b0000;
        else          dn_track[L+3:L] = 4'b0000;
      end

      // Tracking side: 4, 2 and 1 unit groups of that half at cycles 6 to 8
      for (int group = 0; group < 3; group++)
        if (step >= 4'(6 + group)) begin
          if (lower[8]) begin
            up_track[H+group] = !lower[7-group];
            dn_track[H+group] =  lower[7-group];
          end else begin
            up_track[L+group] = !lower[7-group];
            dn_track[L+group] =  lower[7-group];
          end
        end

      // Tracking side: D0-D3 through the bridge at cycles 9 to 12
      for (int group = 0; group < 4; group++)
        if (step >= 4'(9 + group)) begin
          up_track[D+group] = !lower[4-group];
          dn_track[D+group] =  lower[4-group];
        end
    end
  end

  assign up_p = msb ? up_high : up_track;
  assign dn_p = msb ? dn_high : dn_track;
  assign up_n = msb ? up_track : up_high;
  assign dn_n = msb ? dn_track : dn_high;

endmodule
