// Reset test of the synthesised sar_logic

`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 31.25;

  logic        clk = 1'b0;
  logic        pd = 1'b0;
  logic        speed = 1'b1;
  logic        cmp_outp = 1'b0;
  wire         sample, cmp_clk, sp2, sp3, sp4, sp5, done;
  wire  [11:0] up_p, dn_p, up_n, dn_n;
  wire  [9:0]  code;

  sar_logic dut (
      .clk(clk), .pd(pd), .speed(speed), .cmp_outp(cmp_outp),
      .sample(sample), .cmp_clk(cmp_clk),
      .sp2(sp2), .sp3(sp3), .sp4(sp4), .sp5(sp5),
      .up_p(up_p), .dn_p(dn_p), .up_n(up_n), .dn_n(dn_n),
      .code(code), .done(done)
  );

  wire [64:0] outputs = {sample, cmp_clk, sp2, sp3, sp4, sp5, done, code, up_p, dn_p, up_n, dn_n};

  // Clock, held low until the outputs have been checked in power-down
  bit running = 1'b0;

  always #(PERIOD / 2) if (running) clk = !clk;

  // Decide at random on each comparator clock
  integer seed = 7;

  always @(posedge cmp_clk) cmp_outp <= #3 $random(seed) & 1;

  // Count each output bit that is unknown at any check
  logic [64:0] ever_unknown = '0;
  int          checks = 0;

  function automatic int unknown_count(input logic [64:0] value);
    int count = 0;
    for (int bit_index = 0; bit_index < 65; bit_index++)
      if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) count++;
    return count;
  endfunction

  task automatic check_outputs(string when);
    for (int bit_index = 0; bit_index < 65; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
        ever_unknown[bit_index] = 1'b1;
    checks++;
    if (^outputs === 1'bx) $display("reset_tb: unknown outputs %b %s", outputs, when);
  endtask

  initial begin
    // Assert pd after power-up with every register unknown and the clock stopped low. A
    // register that a stopped clock leaves unknown is caught here, whereas a running clock
    // gated off by pd can give it an edge from unknown to 0 that Icarus takes as a real one.
    #1 $display("reset_tb: %0d of 65 output bits unknown at power-up", unknown_count(outputs));
    #9 pd = 1'b1;
    $display("reset_tb: pd asserted at %0.1f ns with the clock stopped", $realtime);
    #5 check_outputs("in power-down, clock stopped");
    $display("reset_tb: %0d output bits unknown with the clock stopped", unknown_count(outputs));

    // Run the clock in power-down
    running = 1'b1;
    repeat (4) begin
      @(negedge clk) #1 check_outputs("in power-down");
      @(posedge clk) #1 check_outputs("in power-down");
    end

    // Release and run conversions at both speeds
    #5 pd = 1'b0;
    $display("reset_tb: pd released at %0.1f ns", $realtime);
    repeat (48) begin
      @(negedge clk) #1 check_outputs("after release");
      @(posedge clk) #1 check_outputs("after release");
    end
    speed = 1'b0;
    repeat (300) @(posedge clk) #1 check_outputs("in slow mode");

    $display("reset_tb: %0d checks", checks);
    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $finish;
  end

endmodule
