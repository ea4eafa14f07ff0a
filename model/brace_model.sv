// Parameters and static equations of the BRACE real-number model

package brace_model;

  localparam int Sections = 19;

  // units in each section: SEL[0] to SEL[3] are B0 to B3, SEL[4] to SEL[18] are U1 to U15
  function automatic int units(input int section);
    return section < 4 ? 1 << section : 16;
  endfunction

  // Parameters, in SI units but for the delay. The defaults are round design values; a bench
  // loads the figures that the block simulations of one corner gave.
  real section_current [0:Sections-1];
  real off_current = 0.0;        // IOUT with every section dumped
  real vref = 0.6;               // IOUT level at which the section currents were taken
  real unit_conductance = 10e-12;
  real r_load = 47e3;            // R(V) = r_load (1 + r_linear V + r_square V^2)
  real r_linear = 0.0;
  real r_square = 0.0;
  real c_out = 1.15e-12;         // load, comparator input and the switches' drains
  real latch_delay_ns = 10.0;

  // 100 nA a unit, for a bench that loads no file
  task automatic use_design_values();
    for (int k = 0; k < Sections; k++)
      section_current[k] = units(k) * 100e-9;
  endtask

  // Sections on at a code in normal mode: B0 to B3 from CODE[3:0], U1 to U15 as a thermometer
  // of CODE[7:4]. Only benches that leave the logic out use it.
  function automatic logic [Sections-1:0] decoded(input int code);
    logic [Sections-1:0] on;
    on[3:0] = code[3:0];
    for (int k = 1; k <= 15; k++)
      on[k + 3] = code[7:4] >= k;
    return on;
  endfunction

  // sections
  function automatic real sourced_current(input logic [Sections-1:0] on);
    real total = off_current;
    for (int k = 0; k < Sections; k++)
      if (on[k])
        total += section_current[k];
    return total;
  endfunction

  function automatic real output_conductance(input logic [Sections-1:0] on);
    int count = 0;
    for (int k = 0; k < Sections; k++)
      if (on[k])
        count += units(k);
    return count * unit_conductance;
  endfunction

  function automatic real section_output(input logic [Sections-1:0] on, input real vout);
    return sourced_current(on) - output_conductance(on) * (vout - vref);
  endfunction

  // load
  function automatic real load_resistance(input real vout);
    return r_load * (1.0 + r_linear * vout + r_square * vout * vout);
  endfunction

  function automatic real load_current(input real vout);
    return vout / load_resistance(vout);
  endfunction

  // Final VOUT, where the sections' current equals the load's: Newton's method on
  // f(V) = V - R(V) (I - G (V - vref)) from the linear load's answer. The residual is below a
  // nanovolt in three steps, and ten are taken.
  function automatic real settled_vout(input logic [Sections-1:0] on);
    real sourced, conductance, v, current, resistance, slope;
    sourced = sourced_current(on);
    conductance = output_conductance(on);
    v = r_load * (sourced + conductance * vref);
    for (int step = 0; step < 10; step++) begin
      current = sourced - conductance * (v - vref);
      resistance = load_resistance(v);
      slope = 1.0 - r_load * (r_linear + 2.0 * r_square * v) * current + resistance * conductance;
      v = v - (v - resistance * current) / slope;
    end
    return v;
  endfunction

  // small-signal resistance at the output, load against the sections' conductance
  function automatic real time_constant_ns(input logic [Sections-1:0] on);
    real v, conductance;
    v = settled_vout(on);
    conductance = 1.0 / load_resistance(v) + output_conductance(on);
    return c_out / conductance * 1e9;
  endfunction

  // Parameter file: one 'name value' pair a line, '#' starts a comment. Every name must be
  // known and every parameter given, so a half-written file never runs on defaults.
  localparam int Named = 8;

  function automatic string parameter_name(input int index);
    case (index)
      0: return "off_current";
      1: return "vref";
      2: return "unit_conductance";
      3: return "r_load";
      4: return "r_linear";
      5: return "r_square";
      6: return "c_out";
      default: return "latch_delay_ns";
    endcase
  endfunction

  task automatic load_parameters(input string path);
    int file, count, slot;
    string line, name, index;
    real value;
    bit seen [0:Sections+Named-1];
    for (int k = 0; k < Sections + Named; k++)
      seen[k] = 1'b0;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model parameters: cannot open %s", path);
    while ($fgets(line, file)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
        continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2)
        $fatal(1, "model parameters: unreadable line in %s: %s", path, line);
      slot = -1;
      if (name.len() > 8 && name.substr(0, 7) == "current_") begin
        index = name.substr(8, name.len() - 1);
        slot = index.atoi();
        if (slot < 0 || slot >= Sections || $sformatf("%0d", slot) != index)
          $fatal(1, "model parameters: no section %s in %s", index, path);
        section_current[slot] = value;
      end else begin
        for (int k = 0; k < Named; k++)
          if (name == parameter_name(k))
            slot = Sections + k;
        case (slot - Sections)
          0: off_current = value;
          1: vref = value;
          2: unit_conductance = value;
          3: r_load = value;
          4: r_linear = value;
          5: r_square = value;
          6: c_out = value;
          7: latch_delay_ns = value;
          default: $fatal(1, "model parameters: unknown name %s in %s", name, path);
        endcase
      end
      if (seen[slot])
        $fatal(1, "model parameters: %s given twice in %s", name, path);
      seen[slot] = 1'b1;
    end
    $fclose(file);
    for (int k = 0; k < Sections + Named; k++)
      if (!seen[k]) begin
        if (k < Sections)
          name = $sformatf("current_%0d", k);
        else
          name = parameter_name(k - Sections);
        $fatal(1, "model parameters: %s lacks %s", path, name);
      end
  endtask

endpackage
