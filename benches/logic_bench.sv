`timescale 1ns / 1ps

// Self-checking bench of brace_logic around the real-number model, for the RTL and the netlist
module logic_bench;

  logic       CLK = 1'b0;
  logic       RST_N;
  logic [7:0] CODE = 'x;
  logic       TEST_EN = 1'bx;
  real        VOUT, IOUT;

  brace_top dut (.CLK, .RST_N, .CODE, .TEST_EN, .VOUT, .IOUT);

  // The output is read once a period, so the model need not step VOUT every nanosecond.
  defparam dut.analog.TICK_NS = 10.0;

  int checks = 0;
  int failures = 0;
  int unknowns = 0;

  // set once reset has had time to reach SEL, and the switches of the model
  bit sel_armed = 1'b0;
  bit switches_armed = 1'b0;

  // what the input register holds, and what SEL must show
  logic [7:0]  code_held = '0;
  logic        test_held = 1'b0;
  logic [18:0] sel_held = '0;
  bit          release_reset = 1'b0;

  // B0's step at the output, read once the model has set its parameters at time 0
  real current_step, vout_step;

  initial begin
    #0.1 current_step = brace_model::section_current[0];
    vout_step = brace_model::settled_vout(19'd1) - brace_model::settled_vout(19'd0);
  end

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

  function automatic int weight(input logic [18:0] sel);
    int total = 0;
    for (int k = 0; k < 19; k++)
      if (sel[k])
        total += brace_model::units(k);
    return total;
  endfunction

  function automatic int unknown_bits(input logic [18:0] bits);
    int count = 0;
    for (int k = 0; k < 19; k++)
      count += $isunknown(bits[k]);
    return count;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // A NaN fails every comparison, so it is never within range.
  function automatic bit finite(input real value);
    return value > -1.0e30 && value < 1.0e30;
  endfunction

  task automatic check_sel(input string where);
    int unknown;
    checks++;
    unknown = unknown_bits(dut.SEL);
    if (unknown > 0) begin
      unknowns += unknown;
      $display("UNKNOWN at %t %s: SEL %b", $time, where, dut.SEL);
    end else if (dut.SEL !== sel_held) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %t %s: code %0d test %b, SEL %b, expected %b",
                 $time, where, code_held, test_held, dut.SEL, sel_held);
    end
  endtask

  // The model takes an unknown switch for an off one, so VOUT and IOUT count as unknown
  // while any switch of the model is unknown, and not only when they are not numbers.
  task automatic check_output(input string where);
    real current, vout;
    bit  switches_known;
    checks++;

    current = brace_model::off_current;
    for (int k = 0; k < 19; k++)
      if (sel_held[k])
        current += brace_model::section_current[k];
    vout = brace_model::settled_vout(sel_held);

    switches_known = !$isunknown(dut.analog.switched);
    if (!switches_known || !finite(VOUT) || !finite(IOUT)) begin
      unknowns += (!switches_known || !finite(VOUT)) + (!switches_known || !finite(IOUT));
      $display("UNKNOWN at %t %s: switches %b, VOUT %g, IOUT %g",
               $time, where, dut.analog.switched, VOUT, IOUT);
    end else if (!(magnitude(IOUT - current) <= 0.25 * current_step)
                 || !(magnitude(VOUT - vout) <= 0.25 * vout_step)) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %t %s: sections %b, IOUT %.4g uA, expected %.4g uA, VOUT %.5f V, expected %.5f V",
                 $time, where, sel_held, IOUT * 1e6, current * 1e6, VOUT, vout);
    end
  endtask

  // Any unknown once reset has been asserted counts, glitches included.
  always @(dut.SEL)
    if (sel_armed && $isunknown(dut.SEL)) begin
      unknowns += unknown_bits(dut.SEL);
      $display("UNKNOWN at %t: SEL %b", $time, dut.SEL);
    end

  always @(dut.analog.switched)
    if (switches_armed && $isunknown(dut.analog.switched)) begin
      unknowns += 2;
      $display("UNKNOWN at %t: switches %b", $time, dut.analog.switched);
    end

  // One 1 us clock period, the nominal rate. Inputs change 10 ns after the rising edge, so a
  // missing input register or a SEL register on the wrong edge shows up as a mismatch. The
  // output is read 10 ns before the falling edge, 18 time constants after the switches moved.
  task automatic cycle(input logic [7:0] code, input logic test);
    CLK = 1'b1;
    if (RST_N) begin
      code_held = CODE;
      test_held = TEST_EN;
    end
    #10 check_sel("after the rising edge");
    CODE = code;
    TEST_EN = test;
    #480 check_output("before the falling edge");
    #10 CLK = 1'b0;
    if (RST_N)
      sel_held = expected(code_held, test_held);
    #25 check_sel("after the falling edge");
    if (release_reset) begin
      RST_N = 1'b1;
      release_reset = 1'b0;
    end
    #475;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // the bench's decode against the model's section weights
    for (int code = 0; code < 256; code++)
      if (weight(expected(8'(code), 1'b0)) != code)
        $fatal(1, "bench decode of code %0d weighs %0d units", code, weight(expected(8'(code), 1'b0)));

    // Power-up with reset asserted and unknown inputs, clock running. RST_N starts unknown,
    // because a variable that starts at 0 never has the falling edge that the resets wait for.
    #0.2 RST_N = 1'b0;
    #0.8 sel_armed = 1'b1;
    check_sel("in reset");
    #(brace_model::latch_delay_ns) switches_armed = 1'b1;
    check_output("in reset");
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
    #5 check_sel("reset asserted");
    #465 CLK = 1'b0;
    #500;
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
