# Short risers and trunks broke the minimum-area rules

Magic's DRC on the first full array flagged the Metal4 trunk of S0: B0 is one unit, so its trunk held one via and was 0.3 um long, 0.06 um2 against the 0.144 um2 of M4.d. After the tracks moved above the cascode, the kit's KLayout deck found 30 Metal2 risers under M2.d, because a unit whose track sits just above its drain via got a riser of 0.57 um.

Every trunk is now at least 0.8 um long, and every riser at least 0.85 um, extended downward over the cascode where nothing else uses Metal2.
