Headroom read the extracted amplifier's fingers backwards
=========================================================

**Seen.** The first ``headroom`` run on the extracted amplifier printed a margin of -1384 mV, from
fingers of the output drivers with a Vds of -1.2 V.

**Cause.** Magic names either end of an extracted finger's channel as its drain, so about half the
fingers list their source first. ngspice's ``show`` then gives a negative vds, and the script
subtracted Vdsat from it. A diode whose gate lands on the end called source would also have been
judged.

**Fix.** The margin takes the magnitude of vds, and a gate on either end of the channel makes a
diode. The tests hold fingers in both orders.
