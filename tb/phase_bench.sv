// Self-checking phase bench around the real-number model of the macro. It prints one line
// per failed check and a summary, and any unknown output fails.

`timescale 1ns / 1ps

module phase_bench;

  localparam real PERIOD = 2000.0;
  localparam real LATE = 210.0;
  localparam int BLANK = 4;
  localparam real SAMPLE = 5.0;
  localparam real SETTLED = 0.25e-3;
  localparam real TARGET_TOLERANCE = 1e-6;
  localparam real K_Q = 8.617333e-5;

  logic clk = 1'b0, rst_n, en, hold;
  logic [5:0] trim = 6'd0;
  real vdd = 1.2, vss = 0.0, vcm = 0.3, vout, temp_c = 30.0;
  int failures = 0, unknowns = 0, checks = 0;

  oshtrim_model #(.late_ns(LATE)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Switch commands inside the macro
  logic rst, az, hi, fb;

  assign rst = dut.rst;
  assign az  = dut.az;
  assign hi  = dut.hi;
  assign fb  = dut.fb;

  function automatic real distance(input real a, input real b);
    return a > b ? a - b : b - a;
  endfunction

  function automatic bit same(input real a, input real b);
    return distance(a, b) < 0.01;
  endfunction

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %0t ns: %s (rst %b az %b hi %b fb %b hold %b)", $time, what, rst, az, hi, fb, hold);
    end
  endtask

  // Parameters, read apart from the model's own reader
  string params_file;

  function automatic real from_file(input string name);
    string line, key;
    real value;
    int handle;

    handle = $fopen(params_file, "r");
    if (handle == 0) $fatal(1, "phase bench: cannot open %s", params_file);
    while ($fgets(line, handle) != 0)
      if ($sscanf(line, "%s %f", key, value) == 2 && key == name) begin
        $fclose(handle);
        return value;
      end
    $fclose(handle);
    $fatal(1, "phase bench: %s not found in %s", name, params_file);
    return 0.0;
  endfunction

  real nf, tnf, tnom_c, ratio, ratio_tc, cin_ff, cf_ff, cg_ff, cpar_ff;
  real fixed_mv, step_mv, pedestal_mv, offset_mv, reset_offset_mv, tau_ns, drift_mv_us;
  real held_tolerance;

  initial begin
    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "phase bench: give +params=FILE");
    nf              = from_file("nf");
    tnf             = from_file("tnf");
    tnom_c          = from_file("tnom_c");
    ratio           = from_file("ratio");
    ratio_tc        = from_file("ratio_tc");
    cin_ff          = from_file("cin_ff");
    cf_ff           = from_file("cf_ff");
    cg_ff           = from_file("cg_ff");
    cpar_ff         = from_file("cpar_ff");
    fixed_mv        = from_file("fixed_mv");
    step_mv         = from_file("step_mv");
    pedestal_mv     = from_file("pedestal_mv");
    offset_mv       = from_file("offset_mv");
    reset_offset_mv = from_file("reset_offset_mv");
    tau_ns          = from_file("tau_ns");
    drift_mv_us     = from_file("drift_mv_us");

    // VOUT trails a drifting target by the drift over one time constant
    held_tolerance = 5e-6 + distance(drift_mv_us, 0.0) * tau_ns * 1e-6;
  end

  // Held output from the macro's equations, with the hold drift from 1.5 us
  function automatic real expected_held(input real celsius, input int code, input real since_amplify);
    real kelvin, emission, ratio_now, feedback, drift_us;

    kelvin    = celsius + 273.15;
    emission  = nf + nf * tnf * (kelvin - tnom_c - 273.15);
    ratio_now = ratio + ratio * ratio_tc * (celsius - 30.0);
    feedback  = cf_ff + cg_ff + cpar_ff;
    drift_us  = since_amplify > 1500.0 ? (since_amplify - 1500.0) / 1000.0 : 0.0;
    return vcm + (cin_ff / feedback) * emission * K_Q * kelvin * ($ln(8.0) + $ln(ratio_now))
           + 1e-3 * (fixed_mv + pedestal_mv + offset_mv + step_mv * (32 + code) + drift_mv_us * drift_us);
  endfunction

  // Edge times
  realtime clock_rise_at = -1.0, rst_rise_at = -1.0, az_rise_at = -1.0, fb_fall_at = -1.0;

  always @(posedge clk) clock_rise_at = $realtime;
  always @(posedge rst) rst_rise_at = $realtime;
  always @(posedge az) az_rise_at = $realtime;
  always @(negedge fb) fb_fall_at = $realtime;

  // Unknown outputs after the first reset, 1 ps after every change so that the order in
  // which the registers of one time step settle does not count
  bit armed = 1'b0;

  always @(rst or az or hi or fb or hold) begin
    #0.001;
    // The reduction XOR is x when any bit is; Icarus misreads $isunknown of a concatenation.
    if (armed && (^{rst, az, hi, fb, hold}) === 1'bx) begin
      unknowns++;
      $display("UNKNOWN %0t ns: rst %b az %b hi %b fb %b hold %b", $time, rst, az, hi, fb, hold);
    end
  end

  task automatic check_reset_state(input string when);
    check(rst === 1'b1 && az === 1'b0 && hi === 1'b1 && fb === 1'b1 && hold === 1'b0,
          {"reset state ", when});
  endtask

  task automatic check_amplify(input logic held, input string when);
    check(rst === 1'b0 && az === 1'b0 && hi === 1'b0 && fb === 1'b1 && hold === held,
          {"amplify state ", when});
  endtask

  // One conversion, walked from its amplify edge. A fall of RST_N or EN ends the walk.
  int amplify_edges = 0, holds = 0, held_checks = 0;
  realtime amplify_at = -1.0;
  real amplify_temp = 30.0;
  int amplify_code = 0;

  always @(negedge rst)
    if (armed && rst === 1'b0) begin : conversion
      bit expect_hold;

      amplify_at   = $realtime;
      amplify_temp = temp_c;
      amplify_code = int'($signed(trim));
      amplify_edges++;
      expect_hold = amplify_edges > BLANK;

      // 1 ps on, AZ and FB have followed RST and the model has not stepped yet
      #0.001;
      check(same(amplify_at, clock_rise_at), "amplify edge on a rising clock edge");
      check(amplify_at - rst_rise_at > PERIOD - 0.01, "reset period at least one clock period long");
      check(same(az_rise_at, amplify_at - PERIOD / 2) && same(fb_fall_at, az_rise_at),
            "FB off and AZ on at the falling clock edge in the middle of the reset period");
      check(distance(vout, vcm + reset_offset_mv / 1000.0) <= SETTLED,
            $sformatf("VOUT at the reset level by the amplify edge, %.4f mV off",
                      (vout - vcm - reset_offset_mv / 1000.0) * 1e3));

      #0.999 check_amplify(1'b0, "in the amplify period");

      #(PERIOD) check_amplify(expect_hold, expect_hold ? "with HOLD in the hold period" :
                                                         "with HOLD low while blanked");

      #(PERIOD - 2.0);
      if (expect_hold) begin
        held_checks++;
        check(distance(vout, expected_held(amplify_temp, amplify_code, $realtime - amplify_at)) <= held_tolerance,
              $sformatf("held VOUT at %.0f C, code %0d: %.6f V against %.6f V from the equations",
                        amplify_temp, amplify_code, vout,
                        expected_held(amplify_temp, amplify_code, $realtime - amplify_at)));
      end

      #2 check_amplify(1'b0, "kept in the tail period with HOLD low");

      #(PERIOD) check_reset_state("in the first half of the next reset period");
      check(same(rst_rise_at, amplify_at + 3.0 * PERIOD), "next reset three periods after the amplify edge");
    end

  always @(negedge rst_n or negedge en)
    if (armed) begin
      disable conversion;
      amplify_edges = 0;
    end

  // HOLD against VOUT's settled value, at the rise and every sample while HOLD is high
  real worst_settle = 0.0, worst_target = 0.0;

  always @(posedge hold)
    if (armed) begin
      holds++;
      check(same($realtime, amplify_at + PERIOD), "HOLD rises one period after the amplify edge");
      #0.001;
      worst_settle = distance(vout, dut.target);
      worst_target = 0.0;
    end

  always @(negedge hold)
    if (armed) begin
      check(worst_settle <= SETTLED,
            $sformatf("VOUT within 0.25 mV of its settled value while HOLD is high, worst %.4f mV", worst_settle * 1e3));
      check(worst_target <= TARGET_TOLERANCE,
            $sformatf("model's settled value against the equations while HOLD is high, worst %.6f mV", worst_target * 1e3));
    end

  // Sampled states, off every clock and model step, reported once a half period
  realtime overlap_at = -1.0, az_outside_at = -1.0, hi_apart_at = -1.0, hold_outside_at = -1.0;

  initial begin
    #(SAMPLE / 2);
    forever begin
      if (armed) begin
        if (az && fb && overlap_at < 0) overlap_at = $realtime;
        if (az && !rst && az_outside_at < 0) az_outside_at = $realtime;
        if (hi !== rst && hi_apart_at < 0) hi_apart_at = $realtime;
        if (hold && hold_outside_at < 0
            && (rst || az || hi || !fb || $realtime - amplify_at < PERIOD || $realtime - amplify_at > 2.0 * PERIOD))
          hold_outside_at = $realtime;
        if (hold === 1'b1) begin
          if (distance(vout, dut.target) > worst_settle) worst_settle = distance(vout, dut.target);
          if (distance(dut.target, expected_held(amplify_temp, amplify_code, $realtime - amplify_at)) > worst_target)
            worst_target = distance(dut.target, expected_held(amplify_temp, amplify_code, $realtime - amplify_at));
        end
      end
      #(SAMPLE);
    end
  end

  always @(clk)
    if (armed) begin
      check(overlap_at < 0, $sformatf("AZ and FB both on from %0.1f ns", overlap_at));
      check(az_outside_at < 0, $sformatf("AZ on outside the reset period from %0.1f ns", az_outside_at));
      check(hi_apart_at < 0, $sformatf("HI apart from the reset period from %0.1f ns", hi_apart_at));
      check(hold_outside_at < 0, $sformatf("HOLD high outside the hold period from %0.1f ns", hold_outside_at));
      overlap_at = -1.0;
      az_outside_at = -1.0;
      hi_apart_at = -1.0;
      hold_outside_at = -1.0;
    end

  // Waits up to the blanking and count more conversions for count HOLD rises, and
  // returns 1 ns after the last
  task automatic wait_holds(input int count, input string when);
    int goal, periods;

    goal = holds + count;
    periods = 0;
    while (holds < goal && periods < 4 * (BLANK + count + 2)) begin
      @(posedge clk);
      #1 periods++;
    end
    check(holds >= goal, $sformatf("%0d conversions with HOLD %s", count, when));
  endtask

  // Waits for the next conversion start, 1 ns after it
  task automatic next_reset;
    int periods;

    periods = 0;
    do begin
      @(posedge clk);
      #1 periods++;
    end while (!same(rst_rise_at, clock_rise_at) && periods < 8);
    check(same(rst_rise_at, clock_rise_at), "next conversion within two conversions");
  endtask

  // Ends a held conversion through one pin 1 us into HOLD. HOLD must fall at once, the
  // switches must wait for the late clear at least 100 ns later, and VOUT must stay put.
  realtime switches_moved_at = -1.0;
  bit watch_switches = 1'b0;

  always @(rst or az or hi or fb)
    if (watch_switches && switches_moved_at < 0) switches_moved_at = $realtime;

  task automatic abort(input bit through_en, input string when);
    realtime fall_at;
    real start, moved = 0.0;

    wait_holds(1, {"before the abort ", when});
    #(PERIOD / 2 - 1.0);
    check_amplify(1'b1, {"1 us into HOLD before the abort ", when});
    if (hold !== 1'b1) return;

    start = vout;
    switches_moved_at = -1.0;
    watch_switches = 1'b1;
    if (through_en) en = 1'b0;
    else rst_n = 1'b0;
    fall_at = $realtime;

    #0.001 check(hold === 1'b0, {"HOLD falls at once ", when});
    repeat (100) begin
      #1;
      if (distance(vout, start) > moved) moved = distance(vout, start);
    end
    check(moved <= SETTLED, $sformatf("VOUT within 0.25 mV for 100 ns after HOLD falls %s, moved %.4f mV", when, moved * 1e3));
    check_amplify(1'b0, {"100 ns after HOLD falls ", when});

    #(2.0 * LATE);
    watch_switches = 1'b0;
    check(switches_moved_at >= fall_at + 100.0,
          $sformatf("switches held for at least 100 ns after HOLD falls %s, moved after %.1f ns", when,
                    switches_moved_at - fall_at));
    check(same(switches_moved_at, fall_at + LATE), {"switches move on the late clear ", when});
    check_reset_state({"after the late clear ", when});
  endtask

  // Temperatures and trim codes of the held-output sweep
  real temperatures[3] = '{-20.0, 30.0, 110.0};
  int codes[3] = '{-32, 0, 31};

  initial begin
    rst_n = 1'b0;
    en = 1'b1;
    #(LATE + 10.0) check_reset_state("while RST_N is low");
    armed = 1'b1;

    // Release 1 ns before a rising edge
    @(posedge clk);
    #(PERIOD - 1.0) rst_n = 1'b1;
    wait_holds(3, "after a release 1 ns before a rising edge");

    // RST_N falls during HOLD, released 1 ns after a rising edge
    abort(1'b0, "by RST_N");
    @(posedge clk);
    #1 check_reset_state("with RST_N held low over a clock edge");
    rst_n = 1'b1;
    wait_holds(2, "after a release 1 ns after a rising edge");

    // Release 1 ns after a falling edge
    #(PERIOD) rst_n = 1'b0;
    #(LATE + 1.0) check_reset_state("after RST_N falls in the tail period");
    @(negedge clk);
    #1 rst_n = 1'b1;
    wait_holds(2, "after a release 1 ns after a falling edge");

    // EN low for 1 us between two rising edges
    @(posedge clk);
    #(PERIOD / 4) en = 1'b0;
    #1 check(hold === 1'b0, "HOLD low at once when EN falls");
    #(LATE) check_reset_state("after the late clear of a 1 us EN pulse");
    #(PERIOD / 2 - LATE - 1.0) en = 1'b1;
    wait_holds(2, "after a 1 us EN pulse");

    // EN falls during HOLD, released 1 ns after a falling edge
    abort(1'b1, "by EN");
    repeat (2) @(posedge clk);
    #1 check_reset_state("with EN held low over clock edges");
    @(negedge clk);
    #1 en = 1'b1;
    wait_holds(2, "after EN returns");

    // Held output over temperature and trim, set in the reset period ahead of each run
    next_reset();
    foreach (temperatures[t])
      foreach (codes[c]) begin : run
        int earlier;

        temp_c = temperatures[t];
        trim = 6'(codes[c]);
        earlier = held_checks;
        wait_holds(3, $sformatf("at %.0f C, code %0d", temp_c, codes[c]));
        next_reset();
        check(held_checks - earlier == 3,
              $sformatf("held output compared in three conversions at %.0f C, code %0d", temp_c, codes[c]));
      end

    $display("phase bench: %0d checks, %0d failures, %0d unknown outputs", checks, failures, unknowns);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknowns);
    if (failures != 0 || unknowns != 0 || checks == 0) $fatal(1, "phase bench failed");
    $finish;
  end

endmodule
