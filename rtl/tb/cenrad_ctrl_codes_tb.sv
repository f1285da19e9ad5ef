`timescale 1ns / 1ps

// Writes the codes that cenrad_ctrl plays after a reset, one a line, for the spectrum.
module cenrad_ctrl_codes_tb;

  localparam real PERIOD = 2000.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        mode = 1'b1;
  logic [9:0]  code_in = 10'd0;
  logic [23:0] fcw;
  logic [7:0]  phase_offset;
  logic [9:0]  d;
  logic        sync;

  cenrad_ctrl dut (.clk, .rst_n, .mode, .code_in, .fcw, .phase_offset, .d, .sync);

  always #(PERIOD / 2) clk = ~clk;

  integer word;
  integer offset;
  integer samples;
  integer file;
  integer n;
  string  path;

  initial begin
    if (!$value$plusargs("fcw=%d", word) || !$value$plusargs("samples=%d", samples) ||
        !$value$plusargs("out=%s", path)) begin
      $display("usage: +fcw=N +samples=N +out=FILE [+offset=N]");
      $fatal(1);
    end
    if (!$value$plusargs("offset=%d", offset)) offset = 0;
    fcw = 24'(word);
    phase_offset = 8'(offset);
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);

    // An asserted reset is an edge; one set in the declaration would reach no register.
    #1 rst_n = 1'b0;

    // release after a rising edge, then skip the slots that still hold the reset code
    @(posedge clk) #100 rst_n = 1'b1;
    repeat (`RELEASE_SLOTS) @(negedge clk);
    for (n = 0; n < samples; n = n + 1) begin
      @(negedge clk) #1;
      $fdisplay(file, "%0d", d);
    end
    $fclose(file);
    $display("codes = %0d", samples);
    $finish;
  end

endmodule
