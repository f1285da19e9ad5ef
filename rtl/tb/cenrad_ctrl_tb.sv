`timescale 1ns / 1ps

// Self-checking bench of cenrad_ctrl against its own unwrapped phase and a real sine.
module cenrad_ctrl_tb;

  localparam real PERIOD = 2000.0;
  localparam real INPUT_DELAY = 100.0;
  localparam real PI = 3.14159265358979323846;
  localparam real AMPLITUDE = 511.5 * (10.0 ** (-1.0 / 20.0));
  localparam real CYCLE = 16777216.0;
  localparam longint HALF_CYCLE = 64'd8388608;

  // A sine code must lie within half an LSB of the real sine about 511.5, plus the
  // interpolation's chord, which stays under the sine by up to A (pi / 128)^2 / 8 =
  // 0.034 LSB between table points, plus 0.002 LSB of the entries' own rounding.
  localparam real TOLERANCE = 0.54;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        mode = 1'b0;
  logic [9:0]  code_in = 10'd0;
  logic [23:0] fcw = 24'd0;
  logic [7:0]  phase_offset = 8'd0;
  logic [9:0]  d;
  logic        sync;

  cenrad_ctrl dut (.clk, .rst_n, .mode, .code_in, .fcw, .phase_offset, .d, .sync);

  always #(PERIOD / 2) clk = ~clk;

  // reference
  integer  hold = 0;
  logic    model_running = 1'b0;
  longint  model_phase = 0;
  longint  last_point = 0;
  longint  last_phase = 0;
  longint  model_step = 0;
  longint  model_offset = 0;
  logic    model_sine = 1'b0;
  real     model_value = 512.0;
  logic    model_sync = 1'b0;

  integer checks = 0;
  integer failures = 0;
  integer seed = 20261223;

  function automatic real sine_value(input longint point);
    return 511.5 + AMPLITUDE * $sin(2.0 * PI * $itor(point % 64'd16777216) / CYCLE);
  endfunction

  always @(negedge rst_n) begin
    hold = `RELEASE_SLOTS;
    model_running = 1'b0;
    model_phase = 0;
    model_sine = 1'b0;
    model_value = 512.0;
    model_sync = 1'b0;
  end

  always @(negedge clk) begin
    longint point;
    if (!rst_n) begin
      hold = `RELEASE_SLOTS;
    end else if (hold > 0) begin
      hold = hold - 1;
    end else begin
      point = model_phase + (model_offset << 16);
      if (model_running && !mode &&
          (model_step == 0 || point / HALF_CYCLE != last_point / HALF_CYCLE)) begin
        model_running = 1'b0;
        model_phase = 0;
        model_sine = 1'b0;
        model_value = 512.0;
        model_sync = 1'b0;
      end else if (mode || model_running) begin
        model_sync = model_running && (model_phase >> 24) != (last_phase >> 24);
        model_running = 1'b1;
        model_sine = 1'b1;
        model_value = sine_value(point);
        last_point = point;
        last_phase = model_phase;
        model_phase = model_phase + model_step;
      end else begin
        model_phase = 0;
        model_sine = 1'b0;
        model_value = $itor(code_in);
        model_sync = 1'b0;
      end
    end
    if (rst_n) begin
      model_step = fcw;
      model_offset = phase_offset;
    end else begin
      model_step = 0;
      model_offset = 0;
    end
  end

  function automatic logic agrees();
    if ($isunknown(d) || $isunknown(sync) || sync !== model_sync) return 1'b0;
    if (model_sine) return ($itor(d) - model_value <= TOLERANCE) && (model_value - $itor(d) <= TOLERANCE);
    return $itor(d) == model_value;
  endfunction

  task automatic fail(input string message);
    failures = failures + 1;
    if (failures <= 20) $display("%0t: %s", $time, message);
  endtask

  task automatic check(input string where);
    checks = checks + 1;
    if (!agrees())
      fail($sformatf("%s: d = %0d sync = %b, expected %.3f sync %b (mode %b, fcw %0d)",
                     where, d, sync, model_value, model_sync, mode, fcw));
  endtask

  task automatic expect_code(input logic [9:0] code, input string where);
    checks = checks + 1;
    if (d !== code) fail($sformatf("%s: d = %0d, not %0d", where, d, code));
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

  task automatic play_sine(input logic [23:0] word, input integer count);
    mode = 1'b1;
    fcw = word;
    cycles(count);
  endtask

  task automatic reset(input integer count);
    rst_n = 1'b0;
    cycles(count);
    rst_n = 1'b1;
  endtask

  // the slots after a release, then the first codes of a word
  task automatic first_codes(input logic [23:0] word, input logic [9:0] c0, input logic [9:0] c1,
                             input logic [9:0] c2, input logic [9:0] c3);
    logic [9:0] expected [0:3];
    expected = '{c0, c1, c2, c3};
    mode = 1'b1;
    fcw = word;
    reset(2);
    repeat (`RELEASE_SLOTS) @(negedge clk) #1 expect_code(10'd512, "release");
    for (int index = 0; index < 4; index++)
      @(negedge clk) #1 expect_code(expected[index], $sformatf("first code %0d", index));
  endtask

  integer n;
  integer count;
  integer last_sync;
  logic [9:0] highest, lowest, previous;

  initial $timeformat(-9, 0, " ns", 0);

  initial begin
    #1 rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;

    // register mode with the end and middle codes
    cycles(`RELEASE_SLOTS);
    for (n = 0; n < 6; n = n + 1) begin
      code_in = (n == 0) ? 10'd0 : (n == 1) ? 10'd1023 : (n == 2) ? 10'd511 :
                (n == 3) ? 10'd512 : (n == 4) ? 10'd1 : 10'd1022;
      cycles(1);
    end
    play_register(100);

    // anchors of the sine itself: one table point a clock, then a quarter cycle offset
    first_codes(24'h010000, 10'd512, 10'd523, 10'd534, 10'd545);
    phase_offset = 8'd64;
    first_codes(24'd0, 10'd967, 10'd967, 10'd967, 10'd967);
    phase_offset = 8'd0;

    // every table point once, and the extremes
    first_codes(24'h010000, 10'd512, 10'd523, 10'd534, 10'd545);
    highest = 10'd0;
    lowest = 10'd1023;
    repeat (256) begin
      @(negedge clk) #1;
      if (d > highest) highest = d;
      if (d < lowest) lowest = d;
    end
    checks = checks + 1;
    if (highest !== 10'd967 || lowest !== 10'd56) fail($sformatf("sine spans %0d to %0d, not 56 to 967", lowest, highest));
    cycles(1);

    // sync once a cycle, 16 codes apart at a 16-code period
    fcw = 24'h100000;
    cycles(2);
    count = 0;
    last_sync = -1;
    for (n = 0; n < 160; n = n + 1) begin
      @(negedge clk) #1;
      if (sync) begin
        checks = checks + 1;
        if (last_sync >= 0 && n - last_sync != 16) fail($sformatf("sync %0d codes after the last", n - last_sync));
        last_sync = n;
        count = count + 1;
      end
    end
    checks = checks + 1;
    if (count != 10) fail($sformatf("%0d sync pulses in 160 codes, not 10", count));

    // other words: slow, odd, backwards, Nyquist, the bench's sine, random
    play_sine(24'd1, 50);
    play_sine(24'd3355, 200);
    play_sine(24'd1000003, 300);
    play_sine(24'hFFFFFF, 100);
    play_sine(24'hFF0000, 100);
    play_sine(24'h800000, 50);
    play_sine(24'd5 << 16, 300);
    for (n = 0; n < 4; n = n + 1) play_sine(24'($random(seed)), 80);
    phase_offset = 8'd37;
    play_sine(24'd339968, 200);
    phase_offset = 8'd200;
    play_sine(24'd123457, 200);
    phase_offset = 8'd0;
    play_sine(24'd0, 20);

    // a slow burst plays on to its crossing, then gives 512 and then code_in
    play_register(3);
    play_sine(24'd16387, 300);
    mode = 1'b0;
    code_in = 10'd900;
    previous = d;
    count = 0;
    while (d != 10'd512 && count < 2000) begin
      previous = d;
      @(negedge clk) #1;
      count = count + 1;
    end
    checks = checks + 1;
    if (d != 10'd512 || previous < 10'd512 || previous > 10'd520 || count < 100)
      fail($sformatf("the burst stopped after %0d codes from code %0d", count, previous));
    @(negedge clk) #1 expect_code(10'd900, "register mode after the burst");
    cycles(3);

    // a burst with an offset stops where the sine, not the phase, crosses
    phase_offset = 8'd64;
    play_sine(24'd65539, 40);
    mode = 1'b0;
    cycles(200);
    phase_offset = 8'd0;

    // fcw 0 then mode low gives 512 within two clocks
    play_sine(24'd99991, 37);
    fcw = 24'd0;
    cycles(1);
    mode = 1'b0;
    code_in = 10'd3;
    @(negedge clk) #1;
    if (d !== 10'd512) @(negedge clk) #1;
    expect_code(10'd512, "fcw 0, then mode low");
    @(negedge clk) #1 expect_code(10'd3, "register mode after a stopped phase");
    cycles(2);

    // mode low and at once high again: the sine plays on
    play_sine(24'd54321, 60);
    mode = 1'b0;
    cycles(1);
    play_sine(24'd54321, 60);

    // mode changes: the sine restarts from phase 0
    play_register(20);
    play_sine(24'd327680, 60);
    mode = 1'b0;
    cycles(150);
    play_sine(24'd3000 << 8, 60);

    // reset in the middle of a cycle, in each mode
    #(PERIOD / 4);
    reset(2);
    cycles(40);
    mode = 1'b0;
    code_in = 10'd77;
    cycles(3);
    #(PERIOD / 4);
    reset(1);
    play_register(10);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
