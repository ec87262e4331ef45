// Phase generator of the Oshtrim sensor. A conversion is four periods of the 500 kHz
// clock: reset, amplify, hold (HOLD asserted) and a tail period that keeps the amplify
// state, so the ADC can sample on HOLD's falling edge. The reset period starts with the
// feedback switch still closed and swaps it for the auto-zero switch on the falling
// clock edge, so Y reaches VCM through the op-amp rather than from the VCM pin.
// RST_N or EN low drops HOLD at once, but the switches move only on the late clear,
// which the macro delays by at least 100 ns, so an ADC sampling on HOLD's fall sees a
// still output. The release is synchronised to CLK, and HOLD stays low for the first
// BLANK conversions while the bias starts up.

`timescale 1ns / 1ps

module phasegen #(
    parameter int BLANK = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic rst_n_late,
    input  logic en_late,
    output logic rst,
    output logic az,
    output logic hi,
    output logic fb,
    output logic hold
);

  localparam logic [1:0] RESET = 2'd0, AMPLIFY = 2'd1, HOLDING = 2'd2, TAIL = 2'd3;

  // Clears
  logic clear_n, late_clear_n;

  assign clear_n      = rst_n & en;
  assign late_clear_n = rst_n_late & en_late;

  // Release synchroniser, cleared only by the late clear
  logic [1:0] release_sync;
  logic       running_n;

  always_ff @(posedge clk or negedge late_clear_n) begin
    if (!late_clear_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign running_n = release_sync[1];

  // Period and blanking counters
  logic [1:0] period, next_period;
  logic [$clog2(BLANK + 1) - 1:0] conversions;
  logic       valid_next;

  assign next_period = period + 2'd1;
  assign valid_next  = conversions == BLANK;

  always_ff @(posedge clk or negedge running_n) begin
    if (!running_n) begin
      period      <= RESET;
      conversions <= '0;
      rst         <= 1'b1;
      hi          <= 1'b1;
    end else begin
      period <= next_period;
      if (period == TAIL && !valid_next) conversions <= conversions + 1'b1;
      rst <= next_period == RESET;
      hi  <= next_period == RESET;
    end
  end

  // Second half of the reset period
  logic second_half;

  always_ff @(negedge clk or negedge running_n) begin
    if (!running_n) second_half <= 1'b0;
    else second_half <= rst;
  end

  // At a clock edge only one of the two registers changes, so az and fb cannot glitch.
  // A late clear in the first half of amplify changes both at once, and the skew is far
  // shorter than the AZ driver's closing delay.
  assign az = rst & second_half;
  assign fb = ~az;

  // HOLD, cleared at once by either pin
  logic hold_clear_n;

  assign hold_clear_n = clear_n & running_n;

  always_ff @(posedge clk or negedge hold_clear_n) begin
    if (!hold_clear_n) hold <= 1'b0;
    else hold <= next_period == HOLDING && valid_next;
  end

endmodule
