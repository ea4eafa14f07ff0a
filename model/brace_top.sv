// BRACE macro as a real-number model: the logic as it is built, around the analog model

`timescale 1ns / 1ps

module brace_top (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [7:0] CODE,
    input  logic       TEST_EN,
    output real        VOUT,
    output real        IOUT
);

  import brace_model::*;

  logic [18:0] SEL;

  brace_logic logic_block (.CLK, .RST_N, .CODE, .TEST_EN, .SEL);
  brace_analog analog (.CLK, .RST_N, .SEL, .VOUT, .IOUT);

  // +model_parameters=FILE loads one corner's figures; without it the design values stand
  string parameter_file;

  initial
    if ($value$plusargs("model_parameters=%s", parameter_file))
      load_parameters(parameter_file);
    else
      use_design_values();

endmodule
