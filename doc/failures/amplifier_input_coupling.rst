Layout coupling took 9 dB off the amplifier's loop gain
=======================================================

**Seen.** With the first drawing of the hold amplifier in the whole circuit, ``loop`` at tt read
``gain_db_peak`` 89.4 dB instead of 98.8 dB on the schematic, with 89.4 dB and 89.9 dB at the two
held levels, while the amplifier's own gain (output over input, ``ota_gain``) still read 101 dB.
The first ``ota_gain`` bench also read beta as 0.18 at 10 Hz where the capacitors give 0.72.

**Cause.** The metal4 links between the track bundles crossed the input pair near the axis, and
the top tracks of the sinks' bundle were the outputs, just under the pair. Each input then coupled
a few tenths of a femtofarad to each output and to XA or XB, and unequally: INP to OUTN 0.228 fF
against INP to OUTP 0.169 fF, so about 0.03 fF of negative feedback in all. At 100 Hz the
amplifier's gain of 1.2e5 turns that into a local loop gain near 3, which the loop bench, breaking
the loop outside the amplifier, reads as a lower amplifier gain. The same path set the input in
the block bench.

**Fix.** The links cross the pair's row over the tail halves, clear of the pair, and the tracks are
ordered so that a quiet net lies between a bundle and the row above it and between nets of the
two halves that swing. The extraction then holds no coupling from either input to an output or to
XA or XB above Magic's threshold. ``ota_gain`` reads beta at 1 MHz, where the loop gain is small.
