Boost capacitors drained in a long track
========================================

**Seen.** With TEST_TRACK held, or CLK stopped low, and the input held at VCM + 0.3 V, the gate
drive of the input switches on the extracted core fell at ff, 1.62 V, 105 C from 1.458 V to
0.635 V in 100 us and to 0.505 V (VDD - VIN, no boost left) by 300 us. At ss, 1.62 V, 105 C it
fell from 1.480 V to 1.049 V in 1 ms and was still falling. With CLK stopped high the flip
switches, which use the same cell, drained in the same way (1.539 V to 0.616 V in 100 us at ff,
1.62 V, 105 C). No limit on these modes was stated, and no bench ran them.

**Cause.** Nothing recharges a boost capacitor while its switch stays on. The recharge pfet M4
(W = 3 um, L = 0.15 um) sits between VDD and the top plate CT with its gate on G, which M7 joins
to CT in track, so it stands at Vgs = 0 with the input voltage across it. At ff, 1.62 V, 105 C it
carried 18.3 nA from CT, against 0.58 nA from G through M11 and M12. The
kit's pfet at L = 0.15 um leaks three to four orders more than at 0.25 um.

**Fix.** M4 went to W = 5 um, L = 0.25 um, which keeps its recharge current in hold (213 uA against
207 uA) and cuts its off current from 49.9 nA to 5.7 pA. The drive at ff, 1.62 V, 105 C now reads
1.414 V after 100 us and falls below 1.11 V only after about 0.9 ms. Forced track and CLK stopped
low are limited to 500 us and CLK stopped high to 10 ms, and the ``long_track`` bench holds the
rows at those limits. The figures and their runs are in the note on long track and stopped clock.
