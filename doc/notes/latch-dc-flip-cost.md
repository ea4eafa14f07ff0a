# Newton iterations at a latch flip

The first fold-free draft still took 170 to 290 Newton iterations to flip one latch in a DC sweep of SEL, with the 16-unit switch as load, and fell back to gmin stepping in some flips. It had a 0.3u/10u current limiter in series with each weak pull-up, and its OPEN devices sat between the SEL-driven devices and the shifter nodes.

We counted iterations in sweeps where SEL toggles 20 times, one latch at a time. Two kinds of node cost most. A node between two series devices that are both off while transparent (A1 and B1 with OPEN on the far side, the limiter's node SP) has almost no conductance, so Newton's step there is huge and the junctions walk it back a few tens of millivolts an iteration. A node whose final state is set by a weak device alone behaves the same way.

We put the OPEN devices next to the driven nodes (M2 under M1 at VSS, M4 next to SEL), so every stack node is tied to a driven node while transparent, and dropped the limiters in favour of weak 0.3u/3u pull-ups. A flip of the unloaded latch went from 170 to about 70 iterations, and about 30 with ideal NLP and NLN. Plain CMOS inverters flip in about 13 iterations in the same test, so the rest is the shifter's current-source node B and the 50 nA clamp nodes, which the design needs.
