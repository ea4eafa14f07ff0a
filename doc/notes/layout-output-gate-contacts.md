# The switch pairs could not put a gate under the latch's pins

The first row placed each switch device so that one gate's centre stood right under the latch's GP or GN pin, with a contact there on the gate bar, so that the risers would be straight. With the drawn latch, 18.0 um wide with GP at 12.65 um and GN at 15.72 um, no 16-finger device fitted: its 15.98 um of diffusion leaves 0.02 um of play inside the slice's 1.0 um margins, and no gate centre fell on either pin.

A contact may stand anywhere on the bar where its Metal1 clears the drain stubs that cross the bar. The bars now stand 0.5 um off the diffusion, so that the contact's Metal1 also clears the strips that leave the other way, and the script searches the device's origin and which strips cross (sources or drains are free to swap) for a contact 0.46 um from every crossing stub. The first DRC run of the row then found a 0.02 um notch in ThickGateOx (TGO.e) between the PCells' boxes and the strip drawn across each slice; the strip now reaches above them.
