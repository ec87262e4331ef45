// Phase generator of the Oshtrim sensor. One conversion is four periods of the
// 500 kHz clock: reset (switches RST and AZ closed, diode at eight units), amplify,
// hold (HOLD asserted) and a last amplify period with HOLD low, so the ADC can
// sample on HOLD's falling edge while VOUT is still held. RST_N low or EN low
// resets the logic at once, and the release is synchronised to CLK; HOLD then
// stays low for the first BLANK conversions while the bias starts up.

`timescale 1ns / 1ps

module phasegen #(
    parameter int BLANK = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic rst,
    output logic az,
    output logic hi,
    output logic fb,
    output logic hold
);

  localparam logic [1:0] RESET = 2'd0, AMPLIFY = 2'd1, HOLDING = 2'd2, TAIL = 2'd3;

  // Reset release synchroniser
  logic       clear_n;
  logic [1:0] release_sync;

  assign clear_n = rst_n & en;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  // Period and blanking counters
  logic [1:0] period, next_period;
  logic [$clog2(BLANK + 1) - 1:0] conversions;
  logic       valid_next;

  assign next_period = period + 2'd1;
  assign valid_next  = conversions == BLANK;

  always_ff @(posedge clk or negedge release_sync[1]) begin
    if (!release_sync[1]) begin
      period      <= RESET;
      conversions <= '0;
      rst         <= 1'b1;
      az          <= 1'b1;
      hi          <= 1'b1;
      fb          <= 1'b0;
      hold        <= 1'b0;
    end else begin
      period <= next_period;
      if (period == TAIL && !valid_next) conversions <= conversions + 1'b1;

      // Outputs are registered so that no decode glitch reaches a switch.
      rst  <= next_period == RESET;
      az   <= next_period == RESET;
      hi   <= next_period == RESET;
      fb   <= next_period != RESET;
      hold <= next_period == HOLDING && valid_next;
    end
  end

endmodule
