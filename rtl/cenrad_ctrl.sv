`timescale 1ns / 1ps

// Code logic of the Cenrad DAC. In register mode (mode low) d takes code_in at every
// code clock. In sine mode a 24-bit phase advances by fcw a clock, phase_offset is
// added to its top, and a 64-entry quarter-wave table interpolated on the 16 phase bits
// below its address gives the code, rounded once; leaving sine mode plays on to the
// sine's next mid-scale crossing and puts out 512 there. Reset sets d to 512 at once
// and is released through two flops, and every output comes from a register.
module cenrad_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        mode,
  input  logic [9:0]  code_in,
  input  logic [23:0] fcw,
  input  logic [7:0]  phase_offset,
  output logic [9:0]  d,
  output logic        sync
);

  `include "cenrad_sine_table.svh"

  localparam logic [9:0] MID_SCALE = 10'd512;
  localparam int PRODUCT_WIDTH = ENTRY_WIDTH + 16;

  logic [1:0]  release_sync;
  logic [23:0] step;
  logic [7:0]  offset;
  logic [23:0] accumulator;
  logic        running;
  logic        wrapped;
  logic        last_half;

  // phase of the next code, with the offset
  logic [23:0] phase;
  logic [24:0] next_accumulator;
  logic        crossed;

  assign phase = accumulator + {offset, 16'd0};
  assign next_accumulator = {1'b0, accumulator} + {1'b0, step};

  // The sine crosses mid-scale when the phase's top bit changes. A step of half a
  // cycle or more crosses whatever the top bit does, and a stopped phase stops at once.
  assign crossed = (phase[23] != last_half) || step[23] || (step == 24'd0);

  // quarter-wave look-up, mirrored in the falling quarters
  logic [1:0]                   quarter;
  logic [22:0]                  distance;
  logic [6:0]                   address;
  logic [15:0]                  fraction;
  logic [ENTRY_WIDTH-1:0]       low_point;
  logic [ENTRY_WIDTH-1:0]       high_point;
  logic [ENTRY_WIDTH-1:0]       rise;
  logic [PRODUCT_WIDTH-1:0]     product;
  logic [PRODUCT_WIDTH-1:0]     interpolated;
  logic [8:0]                   magnitude;
  logic [9:0]                   sine_code;

  assign quarter  = phase[23:22];
  assign distance = quarter[0] ? 23'h400000 - {1'b0, phase[21:0]} : {1'b0, phase[21:0]};
  assign address  = distance[22:16];
  assign fraction = distance[15:0];

  // The last interval runs up to the peak, not back to entry 0. Address 64 is the
  // peak itself, reached exactly in the falling quarters.
  assign low_point  = address[6] ? QUARTER_PEAK : quarter_sine(address[5:0]);
  assign high_point = (address[6] || address[5:0] == 6'd63) ? QUARTER_PEAK : quarter_sine(address[5:0] + 6'd1);

  assign rise         = high_point - low_point;
  assign product      = rise * fraction;
  assign interpolated = {low_point, 16'd0} + product;
  assign magnitude    = interpolated[PRODUCT_WIDTH-1 -: 9];
  assign sine_code    = quarter[1] ? 10'd511 - {1'b0, magnitude} : MID_SCALE + {1'b0, magnitude};

  // reset release and input registers
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      release_sync <= 2'b00;
      step         <= '0;
      offset       <= '0;
    end else begin
      release_sync <= {release_sync[0], 1'b1};
      step         <= fcw;
      offset       <= phase_offset;
    end
  end

  // Every register changes on the falling edge, when the drivers' latches open, so d
  // is steady for half a period on either side of the rising edge at which they close.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= '0;
      running     <= 1'b0;
      wrapped     <= 1'b0;
      last_half   <= 1'b0;
      d           <= MID_SCALE;
      sync        <= 1'b0;
    end else if (!release_sync[1]) begin
      d    <= MID_SCALE;
      sync <= 1'b0;
    end else begin
      if (running && !mode && crossed) begin
        // end of a burst
        accumulator <= '0;
        running     <= 1'b0;
        wrapped     <= 1'b0;
        d           <= MID_SCALE;
        sync        <= 1'b0;
      end else if (mode || running) begin
        accumulator <= next_accumulator[23:0];
        running     <= 1'b1;
        wrapped     <= next_accumulator[24];
        last_half   <= phase[23];
        d           <= sine_code;
        sync        <= wrapped;
      end else begin
        accumulator <= '0;
        wrapped     <= 1'b0;
        d           <= code_in;
        sync        <= 1'b0;
      end
    end
  end

endmodule
