`timescale 1ns / 1ps

// Self-checking testbench of brace_logic, for the RTL and for the synthesised netlist
module logic_tb;

  logic        CLK = 1'b0;
  logic        RST_N;
  logic [7:0]  CODE = 'x;
  logic        TEST_EN = 1'bx;
  wire  [18:0] SEL;

  brace_logic dut (.CLK, .RST_N, .CODE, .TEST_EN, .SEL);

  int checks = 0;
  int failures = 0;
  int unknowns = 0;
  bit reset_seen = 1'b0;

  // what the input register holds, and what SEL must show
  logic [7:0]  code_held = '0;
  logic        test_held = 1'b0;
  logic [18:0] sel_held = '0;
  bit          release_reset = 1'b0;

  function automatic logic [18:0] expected(input logic [7:0] code, input logic test);
    logic [18:0] sel = '0;
    logic [4:0]  state = code[4:0];
    if (!test) begin
      sel[3:0] = code[3:0];
      for (int k = 1; k <= 15; k++)
        sel[k + 3] = code[7:4] >= k;
    end else if (state >= 1 && state <= 15)
      sel[state + 3] = 1'b1;
    else if (state >= 16 && state <= 19)
      sel[state - 16] = 1'b1;
    return sel;
  endfunction

  task automatic check(input string where);
    checks++;
    if ($isunknown(SEL)) begin
      unknowns++;
      $display("UNKNOWN at %t %s: SEL %b", $time, where, SEL);
    end else if (SEL !== sel_held) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %t %s: code %0d test %b, SEL %b, expected %b",
                 $time, where, code_held, test_held, SEL, sel_held);
    end
  endtask

  // Any unknown on SEL once reset has been asserted counts, glitches included.
  always @(SEL)
    if (reset_seen && $isunknown(SEL)) begin
      unknowns++;
      $display("UNKNOWN at %t: SEL %b", $time, SEL);
    end

  // One 100 ns clock period. Inputs change 10 ns after the rising edge, so a missing
  // input register or a SEL register on the wrong edge shows up as a mismatch.
  task automatic cycle(input logic [7:0] code, input logic test);
    CLK = 1'b1;
    if (RST_N) begin
      code_held = CODE;
      test_held = TEST_EN;
    end
    #10 check("after the rising edge");
    CODE = code;
    TEST_EN = test;
    #40 CLK = 1'b0;
    if (RST_N)
      sel_held = expected(code_held, test_held);
    #25 check("after the falling edge");
    if (release_reset) begin
      RST_N = 1'b1;
      release_reset = 1'b0;
    end
    #25;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // power-up with reset asserted and unknown inputs, clock running
    #0.2 RST_N = 1'b0;
    #0.8 reset_seen = 1'b1;
    check("in reset");
    repeat (3) cycle('x, 1'bx);
    release_reset = 1'b1;
    cycle(8'd0, 1'b0);

    // every code upwards, then a scrambled order with full-scale steps
    for (int code = 0; code < 256; code++)
      cycle(8'(code), 1'b0);
    for (int k = 0; k < 256; k++)
      cycle(8'((k * 167 + 13) % 256), 1'b0);
    cycle(8'd0, 1'b0);
    cycle(8'd255, 1'b0);
    cycle(8'd0, 1'b0);
    cycle(8'd129, 1'b0);

    // every test-mode state, with the unused upper bits moving
    for (int state = 0; state < 32; state++)
      cycle({3'((state * 5) % 8), 5'(state)}, 1'b1);
    cycle(8'd255, 1'b1);
    cycle(8'd240, 1'b0);
    cycle(8'd16, 1'b1);
    cycle(8'd170, 1'b0);
    cycle(8'd255, 1'b0);
    cycle(8'd255, 1'b0);

    // reset in the high phase clears SEL at once, without a clock edge
    CLK = 1'b1;
    code_held = CODE;
    test_held = TEST_EN;
    #30 RST_N = 1'b0;
    code_held = '0;
    test_held = 1'b0;
    sel_held = '0;
    #5 check("reset asserted");
    #15 CLK = 1'b0;
    #50;
    repeat (2) cycle(8'd255, 1'b1);
    release_reset = 1'b1;
    cycle(8'd255, 1'b0);
    repeat (3) cycle(8'd255, 1'b0);
    cycle(8'd0, 1'b0);
    cycle(8'd0, 1'b0);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknown_outputs = %0d", unknowns);
    $finish;
  end

endmodule
