// BRACE section select logic
//
// CODE and TEST_EN are registered on the rising edge of CLK and decoded into the 19
// section bits, which are registered again on the falling edge, so the decoder has
// half a period and every SEL bit leaves a flip-flop on the same edge. CODE[7:4] goes
// through a two-level thermometer decoder to U1 to U15, and each bit of CODE[3:0]
// through a dummy path of the same two gates to B0 to B3. With TEST_EN high, CODE[4:0]
// turns on one section alone and every other section is off.

module brace_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [7:0]  CODE,
    input  logic        TEST_EN,
    output logic [18:0] SEL
);

  // SEL[3:0] are B0 to B3 and SEL[18:4] are U1 to U15
  localparam int Sections = 19;

  // test-mode code of each section: U1 to U15 are 1 to 15, B0 to B3 are 16 to 19
  function automatic logic [4:0] test_code(input integer section);
    logic [5:0] code;
    code = (section < 4) ? 16 + section : section - 3;
    test_code = code[4:0];
  endfunction

  // input register
  logic [7:0] code_q;
  logic       test_q;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      code_q <= '0;
      test_q <= 1'b0;
    end else begin
      code_q <= CODE;
      test_q <= TEST_EN;
    end

  // Both levels are built from one kept gate, y = a | (b & c), with unused inputs
  // tied. Synthesis would otherwise fold the dummy path into wires and give the
  // thermometer outputs anything from zero to three levels.

  // first level: thresholds of each pair of MSBs, upper[m] = CODE[7:6] >= m
  logic [4:0] upper, lower;

  assign upper[0] = 1'b1;
  assign upper[4] = 1'b0;
  assign lower[0] = 1'b1;
  assign lower[4] = 1'b0;

  brace_decode_gate upper_1 (.a(code_q[7]), .b(1'b1),      .c(code_q[6]), .y(upper[1]));
  brace_decode_gate upper_2 (.a(code_q[7]), .b(1'b0),      .c(code_q[6]), .y(upper[2]));
  brace_decode_gate upper_3 (.a(1'b0),      .b(code_q[7]), .c(code_q[6]), .y(upper[3]));
  brace_decode_gate lower_1 (.a(code_q[5]), .b(1'b1),      .c(code_q[4]), .y(lower[1]));
  brace_decode_gate lower_2 (.a(code_q[5]), .b(1'b0),      .c(code_q[4]), .y(lower[2]));
  brace_decode_gate lower_3 (.a(1'b0),      .b(code_q[5]), .c(code_q[4]), .y(lower[3]));

  // second level: CODE[7:4] >= 4 m + n when the upper pair is above m, or at m with
  // the lower pair at n or above
  logic [Sections-1:0] level;

  for (genvar k = 1; k <= 15; k++) begin : thermometer
    brace_decode_gate gate (
        .a(upper[k/4 + 1]), .b(upper[k/4]), .c(lower[k%4]), .y(level[k + 3])
    );
  end

  // dummy binary path
  logic [3:0] binary_first;

  for (genvar j = 0; j < 4; j++) begin : binary
    brace_decode_gate first  (.a(1'b0), .b(1'b1), .c(code_q[j]),       .y(binary_first[j]));
    brace_decode_gate second (.a(1'b0), .b(1'b1), .c(binary_first[j]), .y(level[j]));
  end

  // test-mode select
  logic [Sections-1:0] single, section_d;

  for (genvar i = 0; i < Sections; i++) begin : select
    assign single[i] = code_q[4:0] == test_code(i);
    brace_select_gate gate (.test(test_q), .single(single[i]), .level(level[i]), .y(section_d[i]));
  end

  // section register
  always_ff @(negedge CLK or negedge RST_N)
    if (!RST_N)
      SEL <= '0;
    else
      SEL <= section_d;

endmodule

(* keep_hierarchy *)
module brace_decode_gate (
    input  logic a,
    input  logic b,
    input  logic c,
    output logic y
);
  assign y = a | (b & c);
endmodule

(* keep_hierarchy *)
module brace_select_gate (
    input  logic test,
    input  logic single,
    input  logic level,
    output logic y
);
  assign y = test ? single : level;
endmodule
