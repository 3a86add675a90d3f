Small-signal runs lose the boosted gates
========================================

**Seen.** A plain ``.op`` of the circuit in track put the gate of each input switch at 1.77 V instead
of VIN + 1.65 V. In hold the flip switches, the sampled islands and the CMFB node sat wherever gmin
left them, and at ss_cold the TRK latch of the clock generator came up set, so the "hold" operating
point was a track one and ``.noise`` reported 63 mV.

**Cause.** A switched-capacitor circuit keeps these values as charge on capacitors, and a latch holds
either state at DC. At DC the boost capacitor is open, and the leakage of the pfet that recharges it
pulls its top plate down to VDD.

**Fix.** The ``noise`` and ``amp`` benches (``amp`` is now part of ``loop``) first run the clocked circuit into the phase they analyse
and read the floating nodes. Noiseless keepers then hold them for the small-signal run: 1 Gohm on the
boost capacitors and boosted gates, and on each island 1 Tohm to a source that follows its top plate
less the sampled voltage, so that the hold loop stays closed at DC. A noiseless 10 kohm holds the TRK
latch at zero, its state throughout these benches. The ``loop`` bench avoids the problem altogether:
it injects tones in a transient and reads the loop gain from their phasors.
