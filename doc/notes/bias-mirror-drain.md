# Full scale high by the mirror's drain voltage

The first bias gave 25.948 uA at typ and 26.146 uA at fast, 1.8% and 2.5% above 25.5 uA. A DC operating point of brace_bias with the array and zero-volt sources in the mirror drains (2026-12-20) put almost all of it on MN1 against MN0. MN0's drain is the IREF pin at one VGS (0.78 to 0.88 V), while MN1's was VBP (1.75 to 2.49 V), and the 1 um by 8 um hv NMOS gains 1.2 to 1.5% of current a volt at those drain voltages. MN1 carried 1.16% (slow_hot) to 2.49% (fast) more than MN0. The replica copied a unit to 0.004%.

MN1 and MN2 now have cascodes whose gate, VCN, is two unit VGS from a diode stack at the mirror's current density, so their drains sit 3 to 8 mV above the pin. The mirror ratio is 1.00013 at typ and 1.00019 at fast, and the fullscale bench reads 25.501 to 25.516 uA over the four locked and eight crossed corners. No ratio is trimmed.
