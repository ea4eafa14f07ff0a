# Choosing the circuit fault that moves the model

The fault had to move a figure that the model takes in and fail a short row. Three slips were tried on scratch copies with `signoff sim signoff/brace.toml compliance fullscale --corner slow` (2026-12-21), against 0.0725 LSB of compliance and 25.50 uA of full scale on the clean circuit:

| Slip | compliance (limit 0.25 LSB) | fullscale (24.735 to 26.265 uA) |
|---|---|---|
| VBC diode MC drawn 1.3 um long in place of 13 um | 0.191 LSB, met | 25.470 uA, met |
| the same diode drawn 0.65 um long | 0.254 LSB, just missed | 24.671 uA, missed |
| output switch SWP drawn 6 um long in place of 0.6 um | 0.346 LSB, missed | 25.410 uA, met |

The first slip escapes every short row, because the diode and the sources track, so the cascode keeps enough headroom. The second misses compliance by only 0.004 LSB, and full scale fails first. The long switch raises its VSG, lifts the S node and takes the cascode's headroom as VOUT rises, so it moves the output conductance alone. tests/faults/switch_drawn_long.patch plants it, aimed at the compliance row.
