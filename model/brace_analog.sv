// BRACE analog core and load as a real-number model
//
// Each of the 19 sections sources its current I[k], measured with IOUT held at vref, less its
// share of the output conductance, n[k] g_unit (VOUT - vref). The latches pass SEL to the switches
// while CLK is low and hold it while CLK is high; a change reaches the switches latch_delay later,
// and RST_N low dumps every section at once. VOUT then moves to the level where the sections'
// current equals the load's, along one exponential of tau = (R || 1/G) C.

`timescale 1ns / 1ps

module brace_analog #(
    parameter real TICK_NS = 1.0
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [18:0] SEL,
    output real         VOUT,
    output real         IOUT
);

  import brace_model::*;

  // latches: transparent while CLK is low
  logic [18:0] latched = '0;
  logic [18:0] switched = '0;

  always @(CLK or RST_N or SEL)
    if (!RST_N)
      latched = '0;
    else if (!CLK)
      latched = SEL;

  // the switch gates follow the latches after the clock and driver delay
  always @(latched)
    switched <= #(latch_delay_ns) latched;

  // first-order step from the level at the switch change towards the new final level
  real start_v = 0.0, final_v = 0.0, tau_ns = 1.0;
  realtime start_t = 0;

  always @(switched) begin
    start_v = VOUT;
    start_t = $realtime;
    final_v = settled_vout(switched);
    tau_ns = time_constant_ns(switched);
  end

  initial begin
    VOUT = 0.0;
    IOUT = 0.0;
    forever begin
      #(TICK_NS);
      VOUT = final_v + (start_v - final_v) * $exp(-($realtime - start_t) / tau_ns);
      IOUT = section_output(switched, VOUT);
    end
  end

endmodule
