# Section tracks at minimum pitch loaded the lines and the bias

The first tile was 9.2 um by 5.4 um, and each row's tracks were spread over the whole tile at 0.42 um pitch, several of them over the VBP gate and rail. The extracted lines carried 21.5 fF (S0) to 445.5 fF (S12) of wiring, 86 to 95% of it to other lines. The settling bench, run by `signoff sim` on a copy of signoff/brace.toml that lists brace_array by its layout, gave 364.57 ns at typ and 441.94 ns at slow_hot, against 349.07 ns and 428.1 ns with the array's schematic and no wire loads, and the VBP excursion rose from 0.032 mV to 2.575 mV at typ (2026-12-20).

The tile is now 10.6 um tall, and the tracks sit above the cascode at 0.55 um pitch, clear of the VBP gates, with the VBP and VBC straps 4.5 um apart instead of 1 um. The lines carry 13.3 fF to 320.7 fF, and the same runs give 360.0 ns at typ and 437.3 ns at slow_hot, with a VBP excursion of 1.868 mV and 1.735 mV. The array grew from 16,466 um2 to 32,097 um2, still inside the 40,000 um2 budget.

The rest of the VBP excursion is not traced. A try that deleted the extraction's 122 fF between VBC and VBP left the dump flag set after the bench's DC preparation, so it gave no figure.
