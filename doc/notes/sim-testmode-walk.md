# Test-mode readings taken before the output settled

The first run of the testmode bench at typ, a walk of 400 ns an index, rebuilt the transfer with an error of 0.604 LSB against the direct sweep, over the row's 0.3 LSB, while the direct sweep's own INL was 0.001 LSB. Every source's step came out about 0.2 LSB short: B0 read 0.804 LSB, and U1 to U15 15.79 LSB each.

Cause: the all-off reading, index 256 of the walk, comes straight after full scale (index 255), and 400 ns after that 255 LSB step the output still sat 0.997 mV, 0.21 LSB, above code 0. The steps are taken from the all-off reading, so each lost that much, and the endpoint fit spread the 19 losses into 0.6 LSB. The one-LSB steps of the code walk had no such tail.

Fix: the walk holds the all-off state for 2 us (five periods) before reading it; a tester must likewise let the output settle after full scale before the all-off reading. The datasheet's tester procedure, once written, says so.
