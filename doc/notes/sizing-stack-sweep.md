# Long source stacks stalled the characterisation

The first characterisation put every candidate of a corner in one deck and swept the gate up from 0.2 V. Stacks of five or six segments carry femtoamps there, their inner nodes are barely defined, and ngspice fell back to gmin and source stepping at every point of the sweep. Ten such stacks took 3.8 s, and the sensitivity deck (about 10,000 devices in one operating point, with reltol 1e-7) had not converged after 20 minutes.

We now sweep the gate down from 2.6 V and the drain down from 1.5 V, so that every point starts from a conducting solution, and split the candidates into decks of at most 40 devices that run on four threads. The same ten stacks take 0.5 s, and `python3 -m brace.sizing --characterize` takes about three minutes for all 579 candidates at four corners.
