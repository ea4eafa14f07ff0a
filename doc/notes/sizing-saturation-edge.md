# Saturation edge of short devices

We take a device's saturation voltage as the VSD at which its current is 1% below the saturation line fitted between 1.0 and 1.5 V. For 0.4 um switches the current still rises 20% over that range, so the fitted line passes under the curve at lower VSD and the rule returned edges of 0.04 to 0.09 V, below the 4 kT/q that any MOS needs.

The drain sweep now leaves the edge undefined (NaN in the table) when the current anywhere below 1.0 V rises more than 1% above the fitted line. Such a device is left out of the sizing. That removes every 0.4 um candidate and some 0.5 and 0.6 um ones at high source-body voltage, where VSG is large. The chosen 0.6 um switch has a defined edge at the source-body voltages where it works.
