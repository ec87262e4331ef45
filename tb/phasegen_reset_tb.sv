// Reset test of the phase generator: RST_N and EN released near both clock edges, a
// short EN pulse, RST_N and EN falling during HOLD, and a RST_N glitch shorter than the
// hold-off. Prints one line per failed check and a summary; any unknown output fails.

`timescale 1ns / 1ps

module phasegen_reset_tb;

  localparam real PERIOD = 2000.0;
  localparam real LATE = 150.0;
  localparam int BLANK = 4;

  logic clk = 1'b0, rst_n, en, rst_n_late, en_late;
  logic rst, az, hi, fb, hold;
  int failures = 0, unknowns = 0, checks = 0;

  phasegen #(.BLANK(BLANK)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Hold-off cells of the macro: a fall arrives LATE ns later, a rise at once, and a
  // low pulse shorter than LATE never arrives.
  always @(posedge rst_n) begin
    disable rst_fall;
    rst_n_late = 1'b1;
  end

  always @(negedge rst_n) begin : rst_fall
    #(LATE) rst_n_late = 1'b0;
  end

  always @(posedge en) begin
    disable en_fall;
    en_late = 1'b1;
  end

  always @(negedge en) begin : en_fall
    #(LATE) en_late = 1'b0;
  end

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %0t ns: %s (rst %b az %b hi %b fb %b hold %b)", $time, what, rst, az, hi, fb, hold);
    end
  endtask

  // Unknown outputs, 1 ps after every change so that the order in which the registers
  // of one time step settle does not count
  always @(rst or az or hi or fb or hold) begin
    #0.001;
    // The reduction XOR is x when any bit is; Icarus misreads $isunknown of a concatenation.
    if ((^{rst, az, hi, fb, hold}) === 1'bx) begin
      unknowns++;
      $display("UNKNOWN %0t ns: rst %b az %b hi %b fb %b hold %b", $time, rst, az, hi, fb, hold);
    end
  end

  // Forbidden combinations, after every clock edge
  always @(clk) begin
    #1;
    check(!(az && fb), "auto-zero and feedback switches both on");
    check(!(az && !rst), "auto-zero outside the reset period");
    check(hi == rst, "hi follows rst");
    check(!(hold && (rst || !fb)), "hold outside the amplify state");
  end

  task automatic check_reset_state(input string when);
    check(rst === 1'b1 && az === 1'b0 && hi === 1'b1 && fb === 1'b1 && hold === 1'b0,
          {"reset state ", when});
  endtask

  task automatic check_amplify(input logic held, input string when);
    check(rst === 1'b0 && az === 1'b0 && hi === 1'b0 && fb === 1'b1 && hold === held,
          {"amplify state ", when});
  endtask

  // Counts the periods from the release until the first HOLD, then checks one whole
  // conversion after it.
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
    @(posedge clk);
    #1 check_amplify(1'b0, {"kept in the tail period ", when});
    @(posedge clk);
    #1 check_reset_state({"first half of the next reset ", when});
    @(negedge clk);
    #1 check(rst === 1'b1 && az === 1'b1 && hi === 1'b1 && fb === 1'b0 && hold === 1'b0,
             {"auto-zero in the second half of reset ", when});
    @(posedge clk);
    #1 check_amplify(1'b0, {"amplify period ", when});
    @(posedge clk);
    #1 check_amplify(1'b1, {"hold period in every later conversion ", when});
  endtask

  // Aborts a held conversion through one pin: HOLD must fall at once and the switches
  // must stay put until the late clear.
  task automatic check_abort(input bit through_en, input string when);
    #(PERIOD / 2);
    check(hold === 1'b1, {"HOLD high before the abort ", when});
    if (through_en) en = 1'b0;
    else rst_n = 1'b0;
    #1 check_amplify(1'b0, {"HOLD falls at once, switches unchanged, ", when});
    #(LATE - 2.0) check_amplify(1'b0, {"switches unchanged until the late clear ", when});
    #2 check_reset_state({"after the late clear ", when});
  endtask

  initial begin
    rst_n = 1'b0;
    rst_n_late = 1'b0;
    en = 1'b1;
    en_late = 1'b1;
    #1 check_reset_state("while RST_N is low");

    // Release 1 ns before a rising edge
    @(posedge clk);
    #(PERIOD - 1.0) rst_n = 1'b1;
    check_blanking("after a release just before a rising edge");

    // RST_N falls during HOLD, released 1 ns after a rising edge
    check_abort(1'b0, "by RST_N");
    @(posedge clk);
    #1 check_reset_state("RST_N held low over a clock edge");
    #1.0 rst_n = 1'b1;
    check_blanking("after a release just after a rising edge");

    // Release 1 ns after a falling edge
    rst_n = 1'b0;
    @(negedge clk);
    #1.0 rst_n = 1'b1;
    check_blanking("after a release just after a falling edge");

    // A RST_N glitch shorter than the hold-off drops HOLD alone
    #(PERIOD / 2) rst_n = 1'b0;
    #1 check_amplify(1'b0, "HOLD falls at once on a short RST_N glitch");
    #(LATE / 3) rst_n = 1'b1;
    #(LATE) check_amplify(1'b0, "a short glitch leaves the switches alone");
    repeat (4) @(posedge clk);
    #1 check_amplify(1'b1, "HOLD back in the next conversion after a short glitch");

    // EN low for 1 us between two rising edges
    @(posedge clk);
    #(PERIOD / 4) en = 1'b0;
    #1 check(hold === 1'b0, "HOLD low at once when EN falls");
    #(LATE) check_reset_state("after the late clear of a 1 us EN pulse");
    #(PERIOD / 2 - LATE - 1.0) en = 1'b1;
    check_blanking("after a 1 us EN pulse");

    // EN falls while HOLD is high
    check_abort(1'b1, "by EN");
    repeat (3) @(posedge clk);
    #1 check_reset_state("EN held low over clock edges");

    $display("phasegen reset test: %0d checks, %0d failures, %0d unknown outputs", checks, failures, unknowns);
    $display("unknown_outputs = %0d", unknowns);
    if (failures != 0 || unknowns != 0 || checks == 0) $fatal(1, "phasegen reset test failed");
    $finish;
  end

endmodule
