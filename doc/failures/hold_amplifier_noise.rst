First-cut hold amplifier was too noisy
======================================

**Seen.** The first amplifier put 278 uV rms differential of noise on the held output at tt and
316 uV at ss_hot, against a budget of 110 uV and a limit of 200 uV for the total.

**Cause.** The loop was wide and underdamped (78 to 100 MHz, 45 to 54 degrees of margin, once its
current-injection ratio was taken with the right sign), so the output stage and the nulling resistors
integrated their noise over a wide band. A first reading of a level stretch in the loop gain above
crossover came from that sign error and is not real.

**Fix.** The pair current was doubled for more gm1, the Miller capacitors went from 1.5 to 3.5 pF
with 720 ohm nulling resistors, and 2 pF MIM capacitors on the outputs limit the output stage's noise
band. The amplifier's own term fell to 151 to 192 uV at the block bench. Indirect (Ahuja)
compensation was tried and gave more noise, because the cascode's gm is small against the load.

Second pass: capacitors against slew
------------------------------------

**Seen.** With the corrected track term (about 112 uV at tt and up to 130 uV at 105 C), the hold term
must stay near 120 uV for a total under 180 uV. The amplifier gave 157 uV at tt and 201 uV at
ff_hot.

**Cause.** A per-device breakdown of the hold term at tt (the `.noise` run of the noise bench with
per-generator totals) gave the output nfets M15/M16 23 %, the folding sinks M3/M4 16 %, the input
pair 16 %, the CM sense devices M5-M8 14 %, the nulling resistors 13 %, M17/M18 8 % and the top
loads 7 %. Every source scaled together with the loop's bandwidth. The kit's nfet thermal noise
model also gives a noise conductance of 3 to 7.5 times gm at these lengths (pfets near 1), which is
why the sinks match the pair although their gm is less than half.

**Change.** C1/C2 went from 3.5 to 5 pF, C3/C4 from 2 to 4 pF, and R1/R2 from L = 3.2 to 2.4 um. The
loop crosses at about 55 MHz instead of 89 MHz, with 74 degrees at tt and 75 at ss_cold. The limit is
slewing, not margin. A 6 pF Miller capacitor slews the first stage (118 uA of cascode current) and
a 5 or 6 pF output capacitor slews the output stage, and both put the 0.6 V step past 0.02 % at
ss_hot.

| Attempt | Hold term (uV) | Settling at ss_hot | Result |
|---|---|---|---|
| C1 5 pF, C3 4 pF | 125 tt, 133 ss_hot | 0.004 % | kept, with the shorter R1 |
| plus R1 L = 2.4 um | 121 tt, 163 ff_hot | 0.0007 % | adopted |
| C1 5 pF, C3 5 pF | 119 tt, 149 ff_hot | 0.034 to 0.043 % | misses 0.02 % |
| C1 6 pF, C3 6 pF, R1 L = 2.4 um | 137 ff_hot | 0.23 % | misses the 0.05 % row |
| longer nfets (M3-M8 L = 4, M15/M16 L = 1, replicas matched) | 120 tt | | 64 degrees at tt; narrowing M15 to its old current left 38 degrees and 175 uV at ff_hot |

The first, third and fourth rows come from the noise bench before its track term was corrected,
and before the core was drawn. With both, the adopted design reads a hold term of 107 uV (ss_cold)
to 163 uV (ff_hot) and a total of 145 to 211 uV, so the noise row is still missed at ff_hot. The
next step is more slew current: a larger cascode current and output-stage current would let C1 and
C3 grow again, within the 3.6 mW budget.
