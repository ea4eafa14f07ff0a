// Mismatch draws of the model: each unit's current takes a normal error of +sigma=FRACTION, and
// the settled VOUT of every code is written for each draw, one line a draw, to +transfers=FILE.

`timescale 1ns / 1ps

module model_yield;

  import brace_model::*;

  string parameter_path, path;
  real   sigma;
  int    draws, seed, out;
  real   nominal [0:Sections-1];
  real   sum;


  initial begin
    if (!$value$plusargs("model_parameters=%s", parameter_path) || !$value$plusargs("transfers=%s", path)
        || !$value$plusargs("sigma=%f", sigma) || !$value$plusargs("draws=%d", draws)
        || !$value$plusargs("seed=%d", seed))
      $fatal(1, "model_yield: needs +model_parameters=FILE +transfers=FILE +sigma=FRACTION +draws=N +seed=N");
    if (!(sigma > 0.0 && sigma < 0.2) || draws < 1)
      $fatal(1, "model_yield: sigma %g or draws %0d out of range", sigma, draws);
    load_parameters(parameter_path);
    out = $fopen(path, "w");
    if (out == 0)
      $fatal(1, "model_yield: cannot write %s", path);

    for (int k = 0; k < Sections; k++)
      nominal[k] = section_current[k];

    // a section's current is its simulated current times the mean of its units' draws
    for (int draw = 0; draw < draws; draw++) begin
      for (int k = 0; k < Sections; k++) begin
        sum = 0.0;
        for (int unit = 0; unit < units(k); unit++)
          sum += 1.0 + sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
        section_current[k] = nominal[k] * sum / units(k);
      end
      for (int code = 0; code < 256; code++)
        $fwrite(out, "%.9e%s", settled_vout(decoded(code)), code == 255 ? "\n" : " ");
    end
    $fclose(out);
    $finish;
  end

endmodule
