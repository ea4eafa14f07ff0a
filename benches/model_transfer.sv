// The model's settled VOUT at each of the 256 codes, written as 'code vout' lines to +transfer=FILE

`timescale 1ns / 1ps

module model_transfer;

  logic       CLK = 1'b0;
  logic       RST_N;
  logic [7:0] CODE = '0;
  logic       TEST_EN = 1'b0;
  real        VOUT, IOUT;

  brace_top dut (.CLK, .RST_N, .CODE, .TEST_EN, .VOUT, .IOUT);

  // only settled levels are read, so a coarse output step will do
  defparam dut.analog.TICK_NS = 10.0;

  // 1 MS/s
  always #500 CLK = ~CLK;

  string path;
  int    out;

  // Each code is held for four periods, about 60 time constants, and read just before the next
  // one is set up.
  initial begin
    if (!$value$plusargs("transfer=%s", path))
      $fatal(1, "model_transfer: no +transfer=FILE");
    out = $fopen(path, "w");
    if (out == 0)
      $fatal(1, "model_transfer: cannot write %s", path);

    RST_N = 1'bx;
    #0.2 RST_N = 1'b0;
    #100 RST_N = 1'b1;

    for (int code = 0; code < 256; code++) begin
      @(posedge CLK);
      #200 CODE = code[7:0];
      repeat (4) @(posedge CLK);
      $fdisplay(out, "%0d %.9e", code, VOUT);
    end
    $fclose(out);
    $finish;
  end

endmodule
