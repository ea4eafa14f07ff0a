// Settled VOUT of the model package at a few codes, for tests/test_model.py
module model_equation_tb;
  import brace_model::*;
  string path;
  int codes [4] = '{0, 1, 129, 255};

  function automatic logic [Sections-1:0] sections_on(input int code);
    logic [Sections-1:0] on;
    on[3:0] = code[3:0];
    for (int k = 1; k <= 15; k++)
      on[k + 3] = code[7:4] >= k;
    return on;
  endfunction

  initial begin
    if (!$value$plusargs("model_parameters=%s", path))
      $fatal(1, "no +model_parameters=FILE");
    load_parameters(path);
    for (int i = 0; i < 4; i++)
      $display("vout_%0d = %.12e", codes[i], settled_vout(sections_on(codes[i])));
    $finish;
  end

endmodule
