// Real-number model of the Oshtrim macro for system simulation. The phase generator runs
// unchanged behind the two hold-off cells, and VOUT moves towards the reset level or the
// held level of the macro's equations, slew-limited and then settling exponentially. The
// parameters are read at time 0 from the text file that benches/model.py writes from its
// ngspice runs, named by the params parameter or by +params=FILE.

`timescale 1ns / 1ps

module oshtrim_model #(
    parameter string params  = "",
    parameter real   late_ns = 210.0
) (
    input  real        vdd,
    input  real        vss,
    input  real        vcm,
    output real        vout,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [5:0] trim,
    output logic       hold,
    input  real        temp_c   // die temperature at the diode, a model-only input
);

  localparam real K_Q = 8.617333e-5;
  localparam real STEP_NS = 5.0;
  localparam real DRIFT_FROM_NS = 1500.0;

  // Parameter file
  localparam int COUNT = 20;

  string names[COUNT] = '{
      "vdd", "vcm", "nf", "tnf", "tnom_c", "ratio", "ratio_tc", "cin_ff", "cf_ff", "cg_ff",
      "cpar_ff", "cfix_ff", "fixed_mv", "step_mv", "pedestal_mv", "offset_mv",
      "reset_offset_mv", "tau_ns", "slew_v_us", "drift_mv_us"
  };
  real values[COUNT];
  bit  seen[COUNT];

  // The file's vdd and vcm record where it was measured, and the ports drive the model.
  // Cfix's step reaches the equations through fixed_mv, so cfix_ff is only kept.
  real measured_vdd, measured_vcm, nf, tnf, tnom_c, ratio, ratio_tc;
  real cin_ff, cf_ff, cg_ff, cpar_ff, cfix_ff;
  real fixed_mv, step_mv, pedestal_mv, offset_mv, reset_offset_mv;
  real tau_ns, slew_v_us, drift_mv_us;
  bit  loaded = 1'b0;

  function automatic int index_of(input string name);
    foreach (names[i]) if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic real value_of(input string name);
    return values[index_of(name)];
  endfunction

  task automatic load_parameters;
    string file, line, name, extra;
    real   value;
    int    handle, fields, number, cut, index;

    file = params;
    void'($value$plusargs("params=%s", file));
    if (file == "") $fatal(1, "oshtrim_model: no parameter file, give +params=FILE");
    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "oshtrim_model: cannot open parameter file %s", file);

    number = 0;
    while (!$feof(handle)) begin
      line = "";
      if ($fgets(line, handle) == 0) break;
      number++;

      cut = -1;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          cut = i;
          break;
        end
      if (cut == 0) line = "";
      else if (cut > 0) line = line.substr(0, cut - 1);

      name = "";
      extra = "";
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields <= 0) continue;
      if (fields != 2) $fatal(1, "oshtrim_model: %s line %0d: expected 'name value'", file, number);

      index = index_of(name);
      if (index < 0) $fatal(1, "oshtrim_model: %s line %0d: unknown name %s", file, number, name);
      if (seen[index]) $fatal(1, "oshtrim_model: %s line %0d: %s given twice", file, number, name);
      values[index] = value;
      seen[index] = 1'b1;
    end
    $fclose(handle);

    foreach (names[i])
      if (!seen[i]) $fatal(1, "oshtrim_model: %s: %s is missing", file, names[i]);

    measured_vdd    = value_of("vdd");
    measured_vcm    = value_of("vcm");
    nf              = value_of("nf");
    tnf             = value_of("tnf");
    tnom_c          = value_of("tnom_c");
    ratio           = value_of("ratio");
    ratio_tc        = value_of("ratio_tc");
    cin_ff          = value_of("cin_ff");
    cf_ff           = value_of("cf_ff");
    cg_ff           = value_of("cg_ff");
    cpar_ff         = value_of("cpar_ff");
    cfix_ff         = value_of("cfix_ff");
    fixed_mv        = value_of("fixed_mv");
    step_mv         = value_of("step_mv");
    pedestal_mv     = value_of("pedestal_mv");
    offset_mv       = value_of("offset_mv");
    reset_offset_mv = value_of("reset_offset_mv");
    tau_ns          = value_of("tau_ns");
    slew_v_us       = value_of("slew_v_us");
    drift_mv_us     = value_of("drift_mv_us");

    if (ratio <= 0.0 || tau_ns <= 0.0 || slew_v_us <= 0.0 || cf_ff + cg_ff + cpar_ff <= 0.0)
      $fatal(1, "oshtrim_model: %s: ratio, tau_ns, slew_v_us and the feedback capacitance must be positive", file);
    loaded = 1'b1;
  endtask

  // Equations
  function automatic real dvbe(input real celsius);
    return nf * (1.0 + tnf * (celsius - tnom_c)) * (K_Q * (celsius + 273.15))
           * $ln(8.0 * ratio * (1.0 + ratio_tc * (celsius - 30.0)));
  endfunction

  function automatic real gain;
    return cin_ff / (cf_ff + cg_ff + cpar_ff);
  endfunction

  // Held output above VCM. The sign-bit plates (32 units) step with Cfix at code 0, so
  // the trim term counts from code -32.
  function automatic real held_above_vcm(input real celsius, input int code);
    return gain() * dvbe(celsius) + fixed_mv / 1000.0 + step_mv / 1000.0 * (code + 32)
           + pedestal_mv / 1000.0 + offset_mv / 1000.0;
  endfunction

  // Hold-off cells. A fall arrives late_ns later and a rise at once, and the inertial
  // delay drops a low pulse shorter than late_ns.
  logic rst_n_late, en_late;

  assign #(0, late_ns) rst_n_late = rst_n;
  assign #(0, late_ns) en_late    = en;

  // Phase logic
  logic rst, az, hi, fb;

  phasegen phases (
      .clk       (clk),
      .rst_n     (rst_n),
      .en        (en),
      .rst_n_late(rst_n_late),
      .en_late   (en_late),
      .rst       (rst),
      .az        (az),
      .hi        (hi),
      .fb        (fb),
      .hold      (hold)
  );

  // Held level, taken at the amplify edge
  real amplify_at = 0.0, held_level = 0.0;

  always @(negedge rst)
    if (rst === 1'b0 && loaded) begin
      amplify_at = $realtime;
      held_level = held_above_vcm(temp_c, int'($signed(trim)));
    end

  // Settled output. With EN low the late clear holds the logic in reset.
  real target = 0.0;

  task automatic update_target;
    real since_amplify;

    if (rst !== 1'b0) begin
      target = vcm + reset_offset_mv / 1000.0;
    end else begin
      target = vcm + held_level;
      since_amplify = $realtime - amplify_at;
      if (since_amplify > DRIFT_FROM_NS)
        target += drift_mv_us / 1000.0 * (since_amplify - DRIFT_FROM_NS) / 1000.0;
    end
  endtask

  always @(rst) if (loaded) update_target();

  // Output stage, one fixed step at a time
  initial begin
    real move, limit;

    vout = 0.0;
    load_parameters();
    update_target();
    limit = slew_v_us * STEP_NS / 1000.0;

    forever begin
      #(STEP_NS);
      update_target();
      move = (target - vout) * (1.0 - $exp(-STEP_NS / tau_ns));
      if (move > limit) move = limit;
      else if (move < -limit) move = -limit;
      vout = vout + move;
      if (vout > vdd) vout = vdd;
      else if (vout < vss) vout = vss;
    end
  end

endmodule
