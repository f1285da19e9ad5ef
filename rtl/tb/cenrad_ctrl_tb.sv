`timescale 1ns / 1ps

// Self-checking bench of cenrad_ctrl against its own accumulator and a real-valued sine.
module cenrad_ctrl_tb;

  localparam real PERIOD = 2000.0;
  localparam real INPUT_DELAY = 100.0;
  localparam real PI = 3.14159265358979323846;
  localparam real AMPLITUDE = 511.5 * (10.0 ** (-1.0 / 20.0));

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        mode = 1'b0;
  logic [9:0]  code_in = 10'd0;
  logic [15:0] fcw = 16'd0;
  logic [9:0]  d;

  cenrad_ctrl dut (.clk, .rst_n, .mode, .code_in, .fcw, .d);

  always #(PERIOD / 2) clk = ~clk;

  // reference
  logic [15:0] model_phase = '0;
  logic [9:0]  model_code = 10'd512;
  integer      checks = 0;
  integer      failures = 0;
  integer      seed = 20261222;

  function automatic logic [9:0] reference_sine(input logic [15:0] phase);
    real angle;
    angle = 2.0 * PI * ($itor(phase[15:8]) + 0.5) / 256.0;
    return 10'($rtoi(511.5 + AMPLITUDE * $sin(angle) + 0.5));
  endfunction

  function automatic logic [9:0] expected();
    return rst_n ? model_code : 10'd512;
  endfunction

  always @(negedge clk) begin
    if (!rst_n) begin
      model_phase = '0;
      model_code = 10'd512;
    end else if (mode) begin
      model_code = reference_sine(model_phase);
      model_phase = model_phase + fcw;
    end else begin
      model_phase = '0;
      model_code = code_in;
    end
  end

  task automatic check(input string where);
    checks = checks + 1;
    if ($isunknown(d) || d !== expected()) begin
      failures = failures + 1;
      if (failures <= 20)
        $display("mismatch at %0t (%s): d = %0d, expected %0d (mode %b, fcw %0d)",
                 $time, where, d, expected(), mode, fcw);
    end
  endtask

  // d is checked after every edge, and after every change of rst_n
  always @(negedge clk) #1 check("falling edge");
  always @(posedge clk) #1 check("rising edge");
  always @(rst_n) #1 check("reset");

  // inputs change 100 ns after a rising edge, as the bench's code lines do
  task automatic cycles(input integer count);
    repeat (count) @(posedge clk);
    #(INPUT_DELAY);
  endtask

  task automatic play_register(input integer count);
    mode = 1'b0;
    repeat (count) begin
      code_in = 10'($random(seed));
      cycles(1);
    end
  endtask

  task automatic play_sine(input logic [15:0] word, input integer count);
    mode = 1'b1;
    fcw = word;
    cycles(count);
  endtask

  // anchors independent of the model: the first codes of fcw 1280 after a reset
  logic [9:0] first_codes [0:3];
  initial begin
    first_codes[0] = 10'd517;
    first_codes[1] = 10'd573;
    first_codes[2] = 10'd628;
    first_codes[3] = 10'd681;
  end

  integer n;
  logic [9:0] highest, lowest;

  initial $timeformat(-9, 0, " ns", 0);

  initial begin
    // reset, then register mode with the end and middle codes
    cycles(3);
    rst_n = 1'b1;
    mode = 1'b0;
    for (n = 0; n < 6; n = n + 1) begin
      code_in = (n == 0) ? 10'd0 : (n == 1) ? 10'd1023 : (n == 2) ? 10'd511 :
                (n == 3) ? 10'd512 : (n == 4) ? 10'd1 : 10'd1022;
      cycles(1);
    end
    play_register(100);

    // reset into the bench's sine
    rst_n = 1'b0;
    cycles(2);
    mode = 1'b1;
    fcw = 16'd1280;
    rst_n = 1'b1;
    for (n = 0; n < 4; n = n + 1) begin
      @(negedge clk) #1;
      checks = checks + 1;
      if (d !== first_codes[n]) begin
        failures = failures + 1;
        $display("first sine code %0d is %0d, not %0d", n, d, first_codes[n]);
      end
    end
    cycles(300);

    // every table address once, and its extremes
    rst_n = 1'b0;
    cycles(1);
    rst_n = 1'b1;
    play_sine(16'd256, 1);
    highest = 10'd0;
    lowest = 10'd1023;
    repeat (256) begin
      @(negedge clk) #1;
      if (d > highest) highest = d;
      if (d < lowest) lowest = d;
    end
    checks = checks + 1;
    if (highest !== 10'd967 || lowest !== 10'd56) begin
      failures = failures + 1;
      $display("sine spans %0d to %0d, not 56 to 967", lowest, highest);
    end
    cycles(1);

    // other words without a reset: below one address, backwards wrap, Nyquist, hold
    play_sine(16'd1, 100);
    play_sine(16'hFFFF, 100);
    play_sine(16'hFF00, 100);
    play_sine(16'd32768, 50);
    play_sine(16'd40000, 100);
    play_sine(16'd0, 20);
    play_sine(16'd257, 300);
    repeat (4) play_sine(16'($random(seed)), 60);

    // mode changes: the sine restarts from phase 0
    play_register(20);
    play_sine(16'd1280, 60);
    play_register(5);
    play_sine(16'd3000, 60);

    // reset in the middle of a cycle, in each mode
    #(PERIOD / 4);
    rst_n = 1'b0;
    cycles(2);
    rst_n = 1'b1;
    cycles(40);
    mode = 1'b0;
    code_in = 10'd77;
    cycles(3);
    #(PERIOD / 4);
    rst_n = 1'b0;
    cycles(1);
    rst_n = 1'b1;
    play_register(10);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
