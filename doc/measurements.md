# Measurements in brace/

The benches' post scripts, the tests and the datasheet take INL, settling time and the test-mode rebuild from the same few Python functions. Each works on plain arrays, and each raises ValueError with the reason for data that is missing, the wrong length, not numbers, NaN or infinite, so a broken run never turns into a figure.

| Function | Returns |
|---|---|
| `brace.linearity.endpoint_fit(levels)` | `Linearity` with `lsb`, `inl` (256 values), `dnl` (255 values), `inl_max`, `dnl_max` |
| `brace.linearity.inl_max_lsb(levels)` | largest abs(INL) in LSB |
| `brace.settling.falling_edge(time, clock, after=None)` | time of the first falling 50% crossing at or after `after` |
| `brace.settling.settling_time(time, signal, t0, final, half_band)` | seconds from t0 to the last entry into final +/- half_band |
| `brace.settling.step_settling(time, signal, clock, final, half_band, after=None)` | the two above in one call |
| `brace.settling.held_level(time, signal, end, span, floor, longest=10e-6)` | settled level of a held code: its reading at `end`, plus the rest of a decaying tail from the readings `span` and 2 `span` earlier; an error where the hold is not settling |
| `brace.settling.wrong_way_excursion(time, signal, t0, t1, start, final)` | largest move beyond the start level against the step's direction, from t0 to t1 |
| `brace.testmode.rebuild_levels(readings)` | the 256 levels rebuilt from the 20 readings |
| `brace.testmode.rebuild_inl(readings)` | `Linearity` of the rebuilt levels |
| `brace.testmode.rebuild_error_lsb(readings, levels)` | largest abs(INL difference) against a direct sweep, in LSB |
| `brace.superposition.Curve(voltage, current, name)` | current against voltage through measured points, a cubic between them, callable at any voltage inside them |
| `brace.superposition.ramp_mean(voltage_up, current_up, voltage_down, current_down, name)` | the mean of an up and a down ramp as a `Curve`, and the largest difference between the two in amperes |
| `brace.superposition.solve(load, on, off, states, label)` | VOUT for each row of `states` (M by 19, True where a section is on) |
| `brace.superposition.static_transfer(load, on, off)` | VOUT at the 256 codes and at the 20 test-mode readings |
| `brace.superposition.code_states()` | the sections on at each code, 256 by 19 |
| `brace.superposition.reading_states()` | the sections on in each test-mode reading, 20 by 19, in the order of the readings |
| `brace.readings.read_wrdata(path, *names)` | dict of float arrays, one per column |
| `brace.model.fit_load(current, vout)` | r_load, r_linear and r_square of R(V) = r_load (1 + r_linear V + r_square V^2) |
| `brace.model.output_conductance(levels, currents)` | minus the slope of the least-squares line of full-scale current against the held IOUT level |
| `brace.model.transfer_error(model, transistor)` | largest abs(model - transistor) over the 256 codes in LSB of the transistors' endpoint line, and its code |
| `brace.model.read_transfer(path)` | the model's 256 levels from 'code vout' lines |

## Linearity

The levels are the output at codes 0 to 255, in volts or amperes, and must rise with the code. The line runs through codes 0 and 255, so the LSB is the full-scale span over 255, and INL[k] is the distance of code k from the line in LSB. dnl[k] is the step from code k to k + 1 in LSB, less one. A span of zero or less is refused, because it comes from the wrong node or a sign slip rather than from the DAC. A single code 0.3 LSB high, for example, gives INL of +0.3 at that code and DNL of +0.3 and -0.3 on the steps into and out of it.

## Settling

The bench finds t0 as the 50% point of the CLK falling edge that launches the step. 50% is halfway between the lowest and highest clock samples in the record. The final value comes from a hold of the same code for several settling times after the step, read at the end of the hold with the rest of its tail added (held_level), not from the end of the step's own window, so a slow tail cannot hide inside its own target. held_level takes the last reading alone when it moved less than `floor` over the last `span`; otherwise the last two moves must shrink by a ratio r with a time constant -span / ln(r) under `longest`, and it adds move * r / (1 - r). A hold that still moves in any other way raises an error. The settling time is measured to the last entry into the band, with the crossing interpolated between samples. A record that ends outside the band raises an error instead of giving a long time. For the full-scale step of the settling row the half band is 0.5 LSB. An output that never leaves the band after t0 gives 0.

The glitch of a step is how far the output first goes the wrong way, beyond the level that it starts from. A step from 0 to full scale that dips 18 mV below zero gives 0.018 V, and one from full scale to 0 that first rises above full scale gives that rise. A step from a level to the same level has no direction and is refused.

## Test-mode rebuild

The readings are, in order, every source off, U1 to U15 alone and B0 to B3 alone, which are test-mode codes 0 to 19. Each source's step is its reading less the all-off reading, and code k is rebuilt as the all-off reading plus the steps of U1 to U(k >> 4) and of the binary sections set in k & 15. The rebuilt transfer and the direct sweep each get their own endpoint fit, and the figure is the largest difference between the two INL curves.

## Static transfer by superposition

The static bench gives three kinds of curve, each read on a slow ramp of the voltage across it: the load's current against VOUT, and each section's current into IOUT against the IOUT voltage, once dumping and once on. At a code, VOUT is the voltage where the load takes exactly the sum of the 19 section currents, each from its on or off curve. `solve` finds it for any set of states, and `static_transfer` does so for the 256 codes (`code_states`) and the 20 test-mode readings (`reading_states`).

This is exact in DC because the sections meet only at IOUT. Each has its own units, cascodes, switch pair and latch, the bias lines drive only gates, and the dump side goes to VSS. A section's current therefore depends on its own state and the IOUT voltage alone, and a curve read with every other section in some other state holds at every code. With a 47 kOhm resistor as the load and ideal sources of 100 nA a unit, for example, code 129 solves to 129 x 100 nA x 47 kOhm = 606.3 mV.

The curves are cubic splines through the ramp's points, and a `Curve` refuses a voltage outside its points rather than extrapolate. `solve` evaluates every curve on the union of their points over the range that all of them cover. The load current less the section currents must be negative at the bottom of that range and positive at the top, and must change sign once, so each level is bracketed between two points and halved down to 1e-13 V. Where codes or readings fail, the message names the first of them and how many more there are. The following are refused:

- curves that start above code 0 or end below full scale, so that a level is not bracketed
- a load whose current stops rising with voltage anywhere along its curve (checked at 8 points per interval), and more than one crossing
- fewer than 4 points, a repeated voltage, NaN or infinite values, and up and down ramps that share no voltage range
- any count other than 19 on curves, 19 off curves and 19 columns of states

The ramps charge the capacitance at the node, so a ramp's current carries C dV/dt, which changes sign between the up and the down ramp. `ramp_mean` takes the mean of the two, which cancels it, and returns their largest difference, which is 2 C dV/dt plus any hysteresis. The static bench takes that difference for the summed current with every section on, in LSB of full-scale current, and refuses a run where it exceeds 0.001 LSB (ramp_split_lsb), because a larger split means the ramp is too fast for a static reading. Points of the two ramps closer than a millionth of the range are merged, because a spline through nearly equal voltages rings.

## Model against transistors

The model bench compares two transfers level by level, with no fit between them, so a gain error counts in full. The LSB is the transistors' own, (level 255 - level 0) / 255. A model 0.1 LSB high at one code and 0.3 LSB low at another gives 0.3 LSB at the second code, in whichever order they come. The load fit leaves out the zero-current point, where V/I is undefined, and refuses a negative resistance, which comes from a sign slip.

## wrdata tables

The benches write their tables with `set wr_vecnames` and `set wr_singlescale`, so a file is one header line of names followed by rows of numbers, the scale first. `read_wrdata` matches names without regard to case, as ngspice does with node names. It rejects a missing file, a header without rows, a row with too few or too many fields, a field that is not a number, NaN, and a column that is missing or appears twice. The test inputs are tests/cases/measure_*.txt, cut from a real ngspice table.
