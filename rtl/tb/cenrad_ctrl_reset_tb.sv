`timescale 1ns / 1ps

// Reset test of cenrad_ctrl: d must be known from the moment rst_n is low.
module cenrad_ctrl_reset_tb;

  localparam real PERIOD = 2000.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        mode;
  logic [9:0]  code_in;
  logic [15:0] fcw;
  logic [9:0]  d;
  logic        running = 1'b0;

  cenrad_ctrl dut (.clk, .rst_n, .mode, .code_in, .fcw, .d);

  integer checks = 0;
  integer unknown = 0;
  integer wrong = 0;

  task automatic check(input logic [9:0] code, input string where);
    checks = checks + 1;
    if ($isunknown(d)) begin
      unknown = unknown + 1;
      if (unknown <= 20) $display("unknown d = %b at %0t (%s)", d, $time, where);
    end else if (code !== 10'bx && d !== code) begin
      wrong = wrong + 1;
      if (wrong <= 20) $display("d = %0d, not %0d, at %0t (%s)", d, code, $time, where);
    end
  endtask

  always #(PERIOD / 2) if (running) clk = ~clk;

  initial $timeformat(-9, 0, " ns", 0);

  initial begin
    // The other inputs stay unknown through the reset, and no clock runs at first.
    rst_n = 1'b0;
    #1 check(10'd512, "reset, no clock");
    #(PERIOD) check(10'd512, "reset, no clock");

    running = 1'b1;
    repeat (3) begin
      @(negedge clk) #1 check(10'd512, "reset, clock running");
      @(posedge clk) #1 check(10'd512, "reset, clock running");
    end

    // driven inputs after the release; every output must stay known in both modes
    #100;
    mode = 1'b0;
    code_in = 10'd300;
    fcw = 16'd1280;
    rst_n = 1'b1;
    #1 check(10'd512, "released, before an edge");
    @(negedge clk) #1 check(10'd300, "register mode");
    repeat (20) @(negedge clk) #1 check(10'bx, "register mode");
    @(posedge clk) #100 mode = 1'b1;
    repeat (300) @(negedge clk) #1 check(10'bx, "sine mode");

    // a reset from a running sine with the other inputs unknown again
    @(posedge clk) #500;
    rst_n = 1'b0;
    mode = 1'bx;
    code_in = 10'bx;
    fcw = 16'bx;
    #1 check(10'd512, "reset from sine");
    repeat (4) @(negedge clk) #1 check(10'd512, "reset from sine");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $display("failures = %0d", unknown + wrong);
    $finish;
  end

endmodule
