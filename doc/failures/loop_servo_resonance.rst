Common-mode servo resonance in the loop bench
=============================================

**Seen.** The first ``.ac`` version of ``loop`` read a common-mode margin of -0.2 degrees at tt,
with the common-mode loop crossing unity at 2 kHz and a phase of 180 degrees below 1 kHz. The
transient bench had read 108 degrees at 5.5 MHz on the same circuit.

**Cause.** The output common-mode servo, which holds the operating point, reached CMC through
100 kohm and a 1 MH inductor meant to make it act at DC only. With CMC's few hundred fF the
inductor resonated near 300 Hz, so the servo was part of the common-mode loop that the injection
measured. The servo through 100 kohm without the inductor, as the noise bench has it, was not used
here, because it would load CMC near the loop's 5 MHz crossing.

**Fix.** The inductor is 1e12 H, which puts the resonance below 1 Hz, under the lowest frequency of
the runs, and CMC has no keeper in the ``.ac`` runs. The bench then read 107.38 degrees at 5.43 MHz
(``signoff sim signoff/kea_hold.toml loop --corner tt`` on the circuit of commit b9b3336,
schematic hold stage), against 108.18 degrees from the transient method.
