// Reset test of the phase generator: RST_N and EN released near both clock
// edges, a short EN pulse, and EN falling during HOLD. Prints one line per
// failed check and a summary line; any unknown output is a failure.

`timescale 1ns / 1ps

module phasegen_reset_tb;

  localparam real PERIOD = 2000.0;
  localparam int BLANK = 4;

  logic clk = 1'b0, rst_n, en = 1'b1;
  logic rst, az, hi, fb, hold;
  int failures = 0, unknowns = 0, checks = 0;

  phasegen #(.BLANK(BLANK)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %0t ns: %s (rst %b az %b hi %b fb %b hold %b)", $time, what, rst, az, hi, fb, hold);
    end
  endtask

  // Unknown outputs and forbidden combinations, at every change
  always @(rst or az or hi or fb or hold) begin
    // The reduction XOR is x when any bit is; Icarus misreads $isunknown of a concatenation.
    if ((^{rst, az, hi, fb, hold}) === 1'bx) begin
      unknowns++;
      $display("UNKNOWN %0t ns: rst %b az %b hi %b fb %b hold %b", $time, rst, az, hi, fb, hold);
    end
  end

  always @(posedge clk) begin
    #1;
    check(!(rst && fb), "reset and feedback switches both on");
    check(az == rst && hi == rst, "az and hi follow rst");
    check(!(hold && !fb), "hold outside the amplify state");
  end

  task automatic check_reset_state(input string when);
    check(rst === 1'b1 && az === 1'b1 && hi === 1'b1 && fb === 1'b0 && hold === 1'b0,
           {"reset state ", when});
  endtask

  // Counts the periods from the release until the first HOLD and checks the pattern after it.
  task automatic check_blanking(input string when);
    int periods = 0;
    while (hold !== 1'b1 && periods < 4 * (BLANK + 3)) begin
      @(posedge clk);
      #1;
      periods++;
      if (hold !== 1'b1 && periods < 4 * BLANK) check(hold === 1'b0, {"HOLD low while blanked ", when});
    end
    check(hold === 1'b1, {"HOLD asserted after blanking ", when});
    check(periods >= 4 * BLANK + 2, {"HOLD not before the blanked conversions end ", when});
    check(periods <= 4 * BLANK + 5, {"HOLD within two periods of synchronisation ", when});
    repeat (1) @(posedge clk);
    #1 check(hold === 1'b0 && fb === 1'b1 && rst === 1'b0, {"tail period keeps amplify after HOLD ", when});
    @(posedge clk);
    #1 check_reset_state({"next conversion ", when});
    @(posedge clk);
    #1 check(fb === 1'b1 && rst === 1'b0 && hold === 1'b0, {"amplify period ", when});
    @(posedge clk);
    #1 check(hold === 1'b1, {"hold period in every later conversion ", when});
  endtask

  initial begin
    rst_n = 1'b0;
    #1 check_reset_state("while RST_N is low");

    // Release 1 ns before a rising edge
    @(posedge clk);
    #(PERIOD - 1.0) rst_n = 1'b1;
    check_blanking("after a release just before a rising edge");

    // Release 1 ns after a rising edge
    rst_n = 1'b0;
    #1 check_reset_state("at once when RST_N falls");
    @(posedge clk);
    #1.0 rst_n = 1'b1;
    check_blanking("after a release just after a rising edge");

    // Release 1 ns after a falling edge
    rst_n = 1'b0;
    @(negedge clk);
    #1.0 rst_n = 1'b1;
    check_blanking("after a release just after a falling edge");

    // EN low for 1 us between two rising edges
    @(posedge clk);
    #(PERIOD / 4) en = 1'b0;
    #1 check_reset_state("at once when EN falls");
    #(PERIOD / 2 - 1.0) en = 1'b1;
    check_blanking("after a 1 us EN pulse");

    // EN falls while HOLD is high
    #(PERIOD / 4) en = 1'b0;
    #1 check(hold === 1'b0, "HOLD falls at once with EN");
    check_reset_state("while EN is low");
    repeat (3) @(posedge clk);
    #1 check_reset_state("EN held low over clock edges");

    $display("phasegen reset test: %0d checks, %0d failures, %0d unknown outputs", checks, failures, unknowns);
    $display("unknown_outputs = %0d", unknowns);
    if (failures != 0 || unknowns != 0 || checks == 0) $fatal(1, "phasegen reset test failed");
    $finish;
  end

endmodule
