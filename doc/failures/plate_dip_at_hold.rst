Floating plates dipped below ground at the start of hold
========================================================

**Seen.** In the 1.3 ns between the input switches opening (PH1 falls) and the flip switches closing
(PH2 rises), both top plates fell about 0.4 V together and the bottom plates followed them from VBP
(0.15 V) to -0.24 V at tt and -0.30 V at ff_cold, both at 1.98 V. The drains of the bottom-plate
nfets were forward biased by 300.5 mV at ff_cold against the project's limit of 300 mV. The
differential sample was unharmed.

**Cause.** After PH1E has opened the bottom plates, each island and its top plate form a floating
pair that can only move together, and its common-mode capacitance is small: the amplifier's input
pair follows the islands with its tail, so its large gate capacitance hardly counts. When the
sampling nfet turns off it releases its channel charge and its gate overlap onto the top plate, and
PHPW then pulls the nfet's p-well from the input to ground, which couples through the drain
junction. Runs of the `stress` bench at tt and 1.98 V on the schematic, each with one change,
separated the parts. The bottom-plate dip at the worst junction was 244.6 mV as drawn, 190 mV with
a 1 pF capacitor on the pair's tail (an ideal element, for the diagnosis only), under 185 mV with the
p-well grounding removed (also for the diagnosis only, it forward-biases the p-well instead), and
145 mV with the sampling nfet at half its width. A slower gate fall made it worse, because the
recharge pfet of the boost capacitor then turned on later.

**Fix.** The sampling nfet went from W = 20 um (4 fingers) to 10 um (2 fingers). The switch model
still puts its track-mode HD3 below -114 dBc (R0 of 125 ohm at ss_hot), and the flip switches, which
reuse the cell, measure 133 ohm at ss_cold with 75.8 degrees of loop phase margin (the CI run of
commit 221ac76, with the larger boost capacitor below).

With the core drawn and extracted, a second junction set the row: the drain of the pfet that
recharges the boost capacitor (M4, its n-well on the capacitor's top plate CT). At the start of hold
the capacitor's bottom plate is grounded while its top plate still holds only VDD less the charge
that the gate took in track, so CT sits below VDD until M4 has recharged it. The drawn gate and CT
nets carry about 90 fF of wiring, which raised that deficit to 383 mV at ff_cold. A wider M4 made it
worse (406 mV), because its own capacitance adds to the gate's. The boost capacitor went from 20 to
28 um square (0.81 to 1.57 pF), which lowers the share of the charge that the gate takes and raises
the gate drive. In the CI run of commit 221ac76, on the extracted core, the largest forward bias of
any junction is 263.9 mV at ff_cold and 237.7 mV at tt, both at 1.98 V, with M4's drain the worst
junction at four of the five corners. At ff_cold the bottom-plate nfets' drains come next, at 179 mV.
