Clock wiring beside the CMFB's refresh plates
=============================================

**Seen.** The first drawing of the CMFB put every track above the switches, clocks included, with
the gate riser of each switch beside its last source or drain riser. Its extraction moved the CMFB's
own common-mode error (``cmfb_cm`` bench, CMC against VCMB at the end of hold) from -0.17 mV on the
schematic to +1.42 mV at tt, and to +1.46 mV with the outputs held at +-0.6 V differential. Both
figures come from ``signoff sim signoff/cmfb.toml cmfb_cm --corner tt`` on drafts of the layout
script that were not committed (on top of 3806734), the first with ``--schematic``.

**Cause.** Between PH2 falling and PH1 rising the refresh plate RP floats, and the charge that it
then carries to CMC decides where CMC settles. A coupling Cc from a clock onto RP adds VDD Cc / C3
to that level, with the sign of the clock's step between the two phases, where C3 is about 325 fF
(300 fF of area, 9 fF of edge and Magic's 15 fF of fringe). In the first drawing the gate riser of
M7 (PH1) ran 2.7 um beside the RP riser, 0.24 um away: the extraction gave RP 0.455 fF from PH1,
0.119 fF from PH2, 0.086 fF from PH1B and 0.094 fF from PH2B. The net 0.344 fF predicts +1.9 mV, and
the run moved by +1.6 mV. In the schematic the gate overlap of M7 onto RP is cancelled by that of
M3, which has the same size.

Two reorderings of the strips were extracted and not simulated. With the RP strips of M3 and M7
both beside their gate risers, PH2 reached 0.631 fF against PH1's 0.452 fF, because the PH2 track
sat two tracks further up and its riser ran longer. With the RP strips away from the gate risers,
RP was balanced to 0.026 fF but M7's gate riser then ran beside the CMC strip, with 0.81 fF from
PH1 onto CMC.

**Fix.** The clock tracks now run below the switches and every other track above them. The generator
puts the gate contacts at the bottom, so no gate riser runs beside a source or drain riser. The
extraction gives RP 0.023 fF from PH1 and 0.020 fF from PH2, and CMC 0.092 fF from PH1. The error is
-0.38 mV at tt on the extracted block against -0.17 mV on the schematic.
