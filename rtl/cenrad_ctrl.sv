`timescale 1ns / 1ps

// Code logic of the Cenrad DAC. In register mode (mode low) d takes code_in at every
// code clock. In sine mode a 16-bit phase accumulator advances by fcw each clock, and
// its top eight bits address a 64-entry quarter-wave table at -1 dBFS that is mirrored
// into 512 + m on the positive half and 511 - m on the negative half.
// While rst_n is low d is mid-scale (512) at once, and the registers clear at the
// falling edges of clk, so a reset must span at least one falling edge.
module cenrad_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        mode,
  input  logic [9:0]  code_in,
  input  logic [15:0] fcw,
  output logic [9:0]  d
);

  `include "cenrad_sine_table.svh"

  localparam logic [9:0] MID_SCALE = 10'd512;

  logic [15:0] phase;
  logic [9:0]  code;
  logic [1:0]  quarter;
  logic [5:0]  index;
  logic [8:0]  magnitude;
  logic [9:0]  sine_code;

  // table lookup
  assign quarter   = phase[15:14];
  assign index     = quarter[0] ? ~phase[13:8] : phase[13:8];
  assign magnitude = quarter_sine(index);
  assign sine_code = quarter[1] ? 10'd511 - {1'b0, magnitude} : MID_SCALE + {1'b0, magnitude};

  // Every register changes on the falling edge, when the drivers' latches open, so d
  // is steady for half a period on either side of the rising edge at which they close.
  always_ff @(negedge clk) begin
    if (!rst_n) begin
      phase <= '0;
      code  <= MID_SCALE;
    end else if (mode) begin
      phase <= phase + fcw;
      code  <= sine_code;
    end else begin
      phase <= '0;
      code  <= code_in;
    end
  end

  assign d = rst_n ? code : MID_SCALE;

endmodule
