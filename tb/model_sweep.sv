// Held output of the model against temperature at one trim code. Prints one
// "held TEMP MV" line for each temperature from +tmin to +tmax in +tstep.

`timescale 1ns / 1ps

module model_sweep;

  localparam real PERIOD = 2000.0;

  real vdd, vss = 0.0, vcm, vout, temp_c;
  real tmin = 30.0, tmax = 30.0, tstep = 1.0;
  int code = 0;
  logic clk = 1'b0, rst_n = 1'b0, en = 1'b1, hold;
  logic [5:0] trim;

  oshtrim_model dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.2;
    if (!$value$plusargs("vcm=%f", vcm)) vcm = 0.3;
    void'($value$plusargs("code=%d", code));
    void'($value$plusargs("tmin=%f", tmin));
    void'($value$plusargs("tmax=%f", tmax));
    void'($value$plusargs("tstep=%f", tstep));
    if (code < -32 || code > 31 || tstep <= 0.0 || tmax < tmin)
      $fatal(1, "model sweep: code %0d or temperatures %f..%f step %f out of range", code, tmin, tmax, tstep);
    trim = code[5:0];
    temp_c = tmin;

    // Blanking plus two conversions a point, with room to spare
    fork
      begin
        #(PERIOD * 4.0 * (8.0 + 2.0 * ((tmax - tmin) / tstep + 1.0)));
        $fatal(1, "model sweep: HOLD never came");
      end
    join_none

    #(PERIOD * 1.3) rst_n = 1'b1;

    // The held value follows the temperature at the amplify edge, so each point is
    // read in the second conversion after the change.
    for (int point = 0; tmin + point * tstep <= tmax + 1e-9; point++) begin
      temp_c = tmin + point * tstep;
      repeat (2) @(negedge hold);
      $display("held %0.3f %0.6f", temp_c, (vout - vcm) * 1000.0);
    end
    $finish;
  end

endmodule
