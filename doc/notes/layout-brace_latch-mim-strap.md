# A TopMetal1 strap wider than its plate broke TM1.a

CGN's top plate leaves on a TopMetal1 strap to a TopVia1 island above the cap. The strap was first centred on the GN Metal4 column at x = 15.72 um, so it stood 0.32 um past the right edge of the cap's TopMetal1 plate. TM1.a (1.64 um) then measured across the inside corner between the plate's edge and the strap's far edge, and found 1.34 um.

The strap now lies within the plate's width, with its island at x = 15.4 um, and a short Metal4 jog joins the island to the GN column.
