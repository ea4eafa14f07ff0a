# Core DC sweep still falls back at section flips

The fold-free latch was meant to make the INL and test-mode sweeps of brace_core cheap. It did not: with it, a .dc sweep of the codes in whole steps (benches/inl.sp's sweep, `dc VSWEEP -100 255 1`) still falls back to gmin stepping at almost every code where a section flips, and the restart comes back with the dump flag set, so VOUT reads zero from then on. At typ, -100 to 8 took 24,182 Newton iterations and 4.2 min of CPU, with nine fallbacks after the first point, and the flag was set from code 1 on. Fast was the same (25,597 iterations, 4.2 min). The whole sweep at typ, -100 to 255, was stopped unfinished after 90 min of CPU.

Scratch decks of 2026-12-20 with the models and options that `signoff sim` writes showed this:

| Case | Result |
|---|---|
| latch replaced by ideal B-sources that move GP and GN at once, same sweep | the same fallbacks at every flip |
| ideal bias, and ideal current sources in place of brace_array | 923 iterations for 22 codes with the ideal latch |
| one 16-unit section, ideal bias, 47 kOhm load, eight flips | about 580 iterations a flip with brace_unit, 30 with the unit's two source devices and no cascode, 25 with one long source device, and the same with the new latch as with ideal gates |
| as above with VOUT held by a source | about 370 a flip |

We first read this as a cost of the unit's cascode node, but these counts include each run's first point, which alone takes hundreds of iterations. Counted without it, ideal gate steps cost a few iterations with the cascoded units, and most of a flip's cost is in the latch's clamp nodes NLP and NLN (doc/notes, sim-dc-sweep-attempts).

Two more findings bear on the sweep. The static decoder computes the bits from the nodes NOW, NEXT and RAMP. At a whole index these jump while the bits stay the same, but the first Newton step, linearized in RAMP, moves the bits, and a sweep in quarters of a code with ideal gates fell back at index 1.0, where no bit changes. With the bits written directly in v(CODE) it got past that point. With the bits written directly in v(CODE), and a latch stand-in whose gates follow SEL linearly, a sweep in eighths of a code ran clean: -100 to 8 in 3,395 iterations and 29 s, one gmin stepping (the first point), 4.70 mV a code. The latch's gates switch within a few tens of millivolts of SEL. With the stand-in's gates switching over 0.1 V, the same sweep in eighths set the flag at code 2, and with the latch itself at code 1.

The benches therefore walk the codes in time (doc/notes, sim-walk-tolerance).
