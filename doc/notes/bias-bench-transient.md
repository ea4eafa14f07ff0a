# Timed release in the fullscale and compliance benches

Three things went wrong when the two benches first released the reset in time.

- With RST_N rising in 1 ns and the step limited to 10 ns, the run stopped at about 120 ns with 'timestep too small' at node IREF, as the note on the transient reset release describes for the other benches. With `.option trtol=1` and RST_N rising over 100 ns, the fullscale run went through at all twelve corners.
- The meter's current swung by 6.3 uA either way from one time point to the next for the whole record, the trapezoidal rule's ringing on a node held by a source. Its average was right, but a window with an odd number of points could carry half a swing. `.option xmu=0.4` damps the rule slightly and removed it.
- The first compliance deck ramped IOUT once from 0 to 1.2 V in 4 us and took the largest change of the meter's current. It read 0.0155 LSB at slow, because about 27 nA of the meter's current charges the output's capacitance during the ramp, and that capacitance changes with the voltage. A version that ramped up and back down read 0.053 LSB, because it also read levels within 100 ns of a turn, where that current is still changing. The deck now reads each level on both slopes, 200 ns or more from a turn, and averages the two readings, which cancels that current and the bias lines' drift. It reads 0.00074 LSB.
