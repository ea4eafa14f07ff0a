# Reading the paper's sizing equations

The extracted text of "Improved Design Methodology for High-Speed High-Accuracy Current Steering D/A Converters" (section 2) garbles several equations. This is how brace/sizing.py reads them.

- Eq. 1 is clear: sigma(I)/I <= 1/(2 C sqrt(2^(n-1))) with C = inv_norm(0.5 + yield/2). For n = 8 and 99.9% it gives 1.343%.
- Eq. 2 gives W and L of the source from K', the overdrive and the matching constants. Multiplying the two lines gives W L = (A_beta^2 + 4 A_VT^2 / V_OD^2) / (sigma(I)/I)^2, the area law for the difference of a pair. The kit draws each device on its own, so we use the per-device figures as they stand, and the stack and width and length terms of doc/sizing.md.
- Eqs. 6, 7 and 12 list four gate-bound variances, but the extraction labels two of them sigma(VgSW,max) and two sigma(VgCAS), and the source and cascode terms are swapped between lines. We set up the four bounds from the saturation conditions of our PMOS cell (the table in doc/sizing.md). Each bound is a sum of VSG or VT variances of the devices that it involves, which is what the paper's terms are.
- The mobility term appears as A_beta^2 / (W L K'^2). A_beta is relative, so K' cannot belong there, and we use (Id/gm)^2 A_beta^2 / (W L), the effect of a beta error on VSG at fixed current. (V_OD/2)^2 in the paper is (Id/gm)^2 for a square-law device.
- (VDD - Vo^min) in the upper switch bound is the output swing of the paper's NMOS cell. For our PMOS cell it is VOUT,max, and the term is VOUT,max sigma(I)/I, with no load sigma because the single load's spread is in the corners.
- Eq. 9 subtracts 2 S sigma for the plain cell and eq. 11 subtracts 3 S sigma for the cascoded one. We read the factor as one margin for each saturation condition, so S = 3 z, with z = inv_norm(0.999^(1/510)) for both bounds of all 255 units.
