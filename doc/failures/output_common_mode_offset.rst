Output common mode sat up to 11 mV below VCM
============================================

**Seen.** The crossed-corner run found the ``startup`` bench without a settled time at sf, 1.62 V,
105 C with low passives: the output common mode reached VCM 0.1 us after the supply was up and
then drifted to a steady 11.14 mV below it, outside the 10 mV window of the ``startup`` row. The
error was there at every corner read, 3.4 to 9.7 mV with the passives tied to the process and
6.4 mV at tt, in track and in hold alike.

**Cause.** The switched-capacitor common-mode feedback charges its refresh capacitors to VCM - VCMB
and sets the output common mode to VCM + (VCMC - VCMB), where VCMC is the control voltage that the
output stage needs. VCMB comes from a replica of the output stage in the bias block, whose pfet is
diode-connected, so its drain sits at VCMB (about 0.65 V at tt) where the output stage's sits at
VCM. The two operating points differ, and VCMB missed VCMC by about the same 6 to 11 mV that the
outputs carried (at tt VCMC read 0.6429 V against a VCMB of 0.6497 V). A one-run study at tt, sf (low passives, 1.62 V, 105 C), ss_cold and fs
(1.62 V, 105 C) with the replica pfet at 18.2, 17.3 and 16.4 um moved the error by +5.1 and
+10.6 mV at tt, almost the same at every corner.

**Fix.** The replica pfet M22 went from 18.2 to 17.0 um, which centres the error. Read at the end
of a hold 2.9 us into a clocked run with the inputs at VCM, it is now +0.5 mV at tt,
-2.6 mV at sf (low passives, 1.62 V, 105 C), -0.8 mV at ss_cold, +4.4 mV at fs (1.62 V, 105 C),
-0.5 mV at ff_cold and +0.5 mV at ff (1.62 V, 105 C). The spread over corners, about 7 mV, is
left, because it follows the replica's drain voltage, which a sizing cannot track.
