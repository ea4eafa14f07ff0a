# The clock cell's first DRC run: implant gaps, tap slivers and gate oxide below the outline

The first drawing of brace_clock matched its schematic at once, but the kit's deck found four kinds of error. Each HV PMOS PCell draws its own pSD, which left gaps under the 0.31 um of pSD.b between neighbours (0.07 um between the turned M3 and M4, 0.26 um between M5 and M7). A tap's Metal1 stops 0.21 um short of the tap's ends, so the source leads at the ends of the taps overlapped it by only 0.02 um and left M1.a slivers. The ptap was 0.25 um from the bottom edge, where the ThickGateOx layer ends, against the 0.27 um of TGO.a. The top via of the VDD strap sat at the strap's very end (M2.c1).

Each group of PMOS now has one pSD rectangle over it, the taps' Metal1 is widened under the end leads, the ptap starts 0.3 um above the bottom edge and the via moved down. The cell's bounding box then showed that M2, 4 um tall and placed 0.3 um above the bottom edge, reached 0.22 um below the outline: the PCell's ThickGateOx extends 0.52 um beyond the active area along the gate, against 0.27 um across it. Both device rows moved up by 0.25 um, and the cell grew from 10.2 um to 10.45 um in height.
