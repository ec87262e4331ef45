// Prints the model's held output at the end of HOLD for trim codes 0, 31 and -32

`timescale 1ns / 1ps

module model_probe_tb;

  logic clk = 1'b0, rst_n = 1'b0, en = 1'b1, hold;
  logic [5:0] trim = 6'd0;
  real vdd = 1.2, vss = 0.0, vcm = 0.3, vout, temp_c = 30.0;
  int codes[3] = '{0, 31, -32};

  oshtrim_model model (.*);

  always #1000 clk = ~clk;

  initial begin
    void'($value$plusargs("temp=%f", temp_c));
    #5000 rst_n = 1'b1;
    foreach (codes[i]) begin
      trim = 6'(codes[i]);
      repeat (2) @(posedge hold);
      #1999 $display("held %0d %.9f %.3f", codes[i], vout, $realtime - model.amplify_at);
    end
    $finish;
  end

endmodule
