// Settled VOUT of the model package at a few codes, for tests/test_model.py
module model_equation_tb;
  import brace_model::*;
  string path;
  int codes [4] = '{0, 1, 129, 255};


  initial begin
    if (!$value$plusargs("model_parameters=%s", path))
      $fatal(1, "no +model_parameters=FILE");
    load_parameters(path);
    for (int i = 0; i < 4; i++)
      $display("vout_%0d = %.12e", codes[i], settled_vout(decoded(codes[i])));
    $finish;
  end

endmodule
