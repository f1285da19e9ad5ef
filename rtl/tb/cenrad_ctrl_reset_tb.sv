`timescale 1ns / 1ps

// Reset test of cenrad_ctrl: d must be known from the moment rst_n is low, with the
// clock stopped or running.
module cenrad_ctrl_reset_tb;

  localparam real PERIOD = 2000.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        mode;
  logic [9:0]  code_in;
  logic [23:0] fcw;
  logic [7:0]  phase_offset;
  logic [9:0]  d;
  logic        sync;
  logic        running = 1'b0;

  cenrad_ctrl dut (.clk, .rst_n, .mode, .code_in, .fcw, .phase_offset, .d, .sync);

  integer checks = 0;
  integer unknown = 0;
  integer wrong = 0;

  task automatic check(input logic [9:0] code, input string where);
    checks = checks + 1;
    if ($isunknown(d) || $isunknown(sync)) begin
      unknown = unknown + 1;
      if (unknown <= 20) $display("unknown d = %b, sync = %b at %0t (%s)", d, sync, $time, where);
    end else if (code !== 10'bx && d !== code) begin
      wrong = wrong + 1;
      if (wrong <= 20) $display("d = %0d, not %0d, at %0t (%s)", d, code, $time, where);
    end
  endtask

  always #(PERIOD / 2) if (running) clk = ~clk;

  initial $timeformat(-9, 0, " ns", 0);

  initial begin
    // The other inputs stay unknown through the reset, and no clock runs at first.
    #1 rst_n = 1'b0;
    #1 check(10'd512, "reset, no clock");
    #(PERIOD) check(10'd512, "reset, no clock");

    // released with the clock still stopped
    rst_n = 1'b1;
    #1 check(10'd512, "released, no clock");
    #(5 * PERIOD) check(10'd512, "released, no clock");

    // asserted and released again before any edge
    rst_n = 1'b0;
    #1 check(10'd512, "second reset, no clock");
    #(PERIOD) rst_n = 1'b1;
    #1 check(10'd512, "second release, no clock");

    // Inputs driven, then the clock starts: the release slots, then code_in.
    mode = 1'b0;
    code_in = 10'd300;
    fcw = 24'd339968;
    phase_offset = 8'd0;
    #(PERIOD) running = 1'b1;
    repeat (`RELEASE_SLOTS) @(negedge clk) #1 check(10'd512, "release slots");
    @(negedge clk) #1 check(10'd300, "register mode");
    repeat (20) @(negedge clk) #1 check(10'bx, "register mode");
    @(posedge clk) #100 mode = 1'b1;
    repeat (300) @(negedge clk) #1 check(10'bx, "sine mode");

    // a reset from a running sine with the other inputs unknown again
    @(posedge clk) #500;
    rst_n = 1'b0;
    mode = 1'bx;
    code_in = 10'bx;
    fcw = 24'bx;
    phase_offset = 8'bx;
    #1 check(10'd512, "reset from sine");
    repeat (4) @(negedge clk) #1 check(10'd512, "reset from sine");

    // the clock stops during the reset and stays stopped after it
    @(posedge clk) running = 1'b0;
    #(PERIOD) check(10'd512, "reset, clock stopped");
    rst_n = 1'b1;
    #1 check(10'd512, "released, clock stopped");
    #(10 * PERIOD) check(10'd512, "released, clock stopped");

    // a sine stopped with its clock keeps its code
    mode = 1'b1;
    fcw = 24'd1000003;
    phase_offset = 8'd0;
    running = 1'b1;
    repeat (`RELEASE_SLOTS + 30) @(negedge clk) #1 check(10'bx, "sine before the stop");
    running = 1'b0;
    #(10 * PERIOD) check(10'bx, "sine, clock stopped");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $display("failures = %0d", unknown + wrong);
    $finish;
  end

endmodule
