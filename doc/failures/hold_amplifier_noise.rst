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

.. list-table::
   :header-rows: 1

   * - Attempt
     - Hold term (uV)
     - Settling at ss_hot
     - Result
   * - C1 5 pF, C3 4 pF
     - 125 tt, 133 ss_hot
     - 0.004 %
     - kept, with the shorter R1
   * - plus R1 L = 2.4 um
     - 121 tt, 163 ff_hot
     - 0.0007 %
     - adopted in this pass
   * - C1 5 pF, C3 5 pF
     - 119 tt, 149 ff_hot
     - 0.034 to 0.043 %
     - misses 0.02 %
   * - C1 6 pF, C3 6 pF, R1 L = 2.4 um
     - 137 ff_hot
     - 0.23 %
     - misses the 0.05 % row
   * - longer nfets (M3-M8 L = 4, M15/M16 L = 1, replicas matched)
     - 120 tt
     -
     - 64 degrees at tt, and narrowing M15 to its old current left 38 degrees and 175 uV at ff_hot
   * - output stage 1.5 times wider (M15-M18 nine fingers), C3 6 pF, R1 L = 1.6 um
     - 154 ff_hot
     -
     - the output stage alone buys little
   * - as above, R1 L = 2.4 um
     - 160 ff_hot
     -
     -
   * - as above, R1 L = 1.2 or 0.8 um
     - 153 ff_hot
     -
     - R1's noise hardly follows its value
   * - as above with R1 L = 1.2 um, C3 7 pF
     - 149 ff_hot
     -
     -
   * - output stage 1.5 times wider, C1 6 pF, C3 6 pF, R1 L = 1.2 um
     - 109 tt, 143 ff_hot
     - 0.018 %
     - adopted (0.006 % at ss_cold)
   * - as adopted, C3 7 pF
     - 140 ff_hot
     - 0.042 %
     - misses 0.02 %
   * - as adopted, C1 6.5 pF
     - 140 ff_hot
     - 0.009 %
     - 0.034 % at ss_cold, misses 0.02 %
   * - as adopted, C1 7 pF
     - 137 ff_hot
     - 0.13 %
     - misses the 0.05 % row
   * - cascode and sense current 1.5 times (M5-M14, replica in bias to match), C1 7.5 pF, output stage 1.5 times
     - 142 ff_hot
     - 0.093 %
     - gm1 is unchanged, so the loop is too slow for 7.5 pF
   * - same first stage, output stage as before
     - 154 ff_hot
     -
     - the added cascode and sense current is noisy
   * - first stage 4/3 (tail, pair width, sinks, sense, cascodes), C1 6.7 pF, output stage 4/3, C3 5.3 pF
     - 149 ff_hot
     -
     - the wider pair drops beta from 0.65 to 0.58, 206 uV in total
   * - as above with the pair at its old width
     - 148 ff_hot
     -
     - 200 uV in total, for 0.97 mW more at ff_hot
   * - as above, output stage as before
     - 155 ff_hot
     -
     -

The first, third and fourth rows come from the noise bench before its track term was corrected,
and before the core was drawn. With both, the design of this pass reads a hold term of 107 uV
(ss_cold) to 163 uV (ff_hot) and a total of 145 to 211 uV, so the noise row was still missed at
ff_hot. The rows from the output stage on belong to the third pass below. Their ff_hot and
settling figures come from copies of the noise and step decks of a ``signoff sim`` run, with the
amplifier netlist swapped and the same ngspice init file, and the adopted row was then rerun
through ``signoff sim`` at every corner.

Third pass: output stage and Miller capacitor
---------------------------------------------

**Seen.** At ff_hot the hold term splits differently from tt. The nulling resistors and the output
nfets take about 20 % each, the sinks, the input pair and the CM sense devices 12 to 13 % each, the
flip switches 10 % and M17/M18 7 %. The track term is 134 uV there, so the hold term must stay
under 149 uV for 200 uV and under 135 uV for 190 uV.

**Cause.** The step bench shows where the 40 ns go at ss_hot. After the reset the first stage slews
for about 17 ns, with the top load's 120 uA charging one Miller capacitor (the output stage never
slews), and the loop then settles with an overshoot of about 2 %. The error read at 40 ns sits on
the tail of that overshoot, so it moves by several times between neighbouring capacitor sizes. A
larger C1 with the same gm1 slows that tail, and a larger C3 lowers the second pole and deepens the
overshoot. More cascode current for the slew also passes through the sinks and sense devices, and
their noise takes back most of what the larger C1 gives. A wider input pair for more gm1 loads the
islands and lowers beta. The noise of R1/R2 barely follows their value (153 uV at L = 0.8 and
1.2 um, 160 uV at 2.4 um), most likely because the band through which it reaches the output
narrows as R grows.

**Change.** The output stage is 1.5 times wider at the same current density (M15-M18 nine fingers),
so its current rises from 296 to 444 uA a side at the tt operating point, and C3/C4 grew to 6 pF
with it. M15 and
M17 scale together, so the output replica in bias needs no change. C1/C2 went to 6 pF and R1/R2 to
L = 1.2 um. The bench current and the first stage are unchanged.

The adopted design reads as follows. The loop margins come from the loop bench, which was not run
at ss_hot and ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Total (uV)
     - Hold term (uV)
     - Track term (uV)
     - Settling
     - Loop margin (deg)
   * - tt
     - 155.0
     - 108.6
     - 110.6
     - 0.0001 %
     - 76.7
   * - ss_cold
     - 136.9
     - 95.6
     - 98.0
     - 0.0056 %
     - 75.8
   * - ss_hot
     - 162.4
     - 115.4
     - 114.3
     - 0.0176 %
     -
   * - ff_cold
     - 159.9
     - 111.1
     - 115.1
     - 0.0002 %
     - 75.8
   * - ff_hot
     - 196.2
     - 143.3
     - 133.9
     - 0.0002 %
     -

The first-stage CM loop keeps 108 to 110 degrees (tt, ss_cold, ff_cold), the gain at ss_cold is
99.1 dB and the start-up at ss_cold takes 0.40 us. At tt the power is 3.10 mW instead of 2.61 mW.
The held HD3 at tt stays at -92.4 dBc. The SFDR of that run fell from 90.3 to 86.9 dB, but both
were taken at the solver's default tolerances, which the note "Convergence of the transient
benches" finds too loose for this figure. The noise row is met
at every corner, with 4 uV to spare at ff_hot. Every step further (C1 6.5 or 7 pF, C3 7 pF) rang
past 0.02 % at ss_hot or ss_cold. Note that the design of the second pass already read 0.030 % at
ss_cold on the same bench, so its 0.0007 % at ss_hot was not its worst corner.

Fourth pass: the bench's operating point, the pair's width and the sense devices
--------------------------------------------------------------------------------

**Seen.** The box read 212.8 uV at ff, 1.62 V, 105 C (R8) and 242.3 uV at fs, 1.62 V, 105 C with
low passives (P1), against 200. A per-device breakdown of the hold term (the noise bench's hold
``.noise`` with per-generator totals) gave the flip switches' channel 38 % of the hold term at the
fs point, 24 % at the ff point and 10 % at ff_hot, against 2 % at tt.

**Cause.** Mostly the bench: see "The hold term's operating point" in the noise budget. Its 1 Gohm
keepers let the leakage at 105 C pull the flip switches' gates down to 0.65 V above their sources,
so they were nearly off in the ``.noise`` operating point. With the gates and the output common mode
held, the same design reads 186 to 187 uV at all three hot points and 154.0 uV at tt. What remains
splits, at ff_hot, into M15/M16 23 %, the sinks M3/M4 16 %, the CM sense devices M5-M8 16 %, the
pair 16 %, R1/R2 12 %, M17/M18 8 %, the top loads 7 % and the flip switches 2 %. The track term
(134 uV) is as large as the hold term, and the pair's gate capacitance is most of the island's
other capacitance (beta 0.646 at ff_hot): a pair with less gate area lowers both terms through
beta. A narrower pair at the same length does it at the cost of gm1 and of the tail's headroom; a
shorter one keeps both.

**Change.** The pair went from W/L = 190/0.5 to 171/0.35 um (16 fingers). Its gate area falls from
95 to 60 um2 a device, so beta at ff_hot rises from 0.646 to 0.726 and the track term falls from
134 to 127 uV, while W/L rises from 380 to 489, so gm1 rises instead of falling, the pair's
source-gate voltage falls and the tail keeps more headroom (162 mV of Vds - Vdsat at ss_cold,
against 123 mV). Nothing else changed: no topology, no bias device. The costs are the pair's
offset (area 0.63 times) and flicker noise, and no power.

Every figure below is from a copy of a ``signoff sim`` run folder (noise at ff_hot from
``build/amp/fix_noise``, step at ss_hot from ``build/amp/r12_sl_ss_hot``) with the amplifier and
bias subcircuits swapped (``build/amp/tools/try.py``, variants in ``build/amp/var``), on the
corrected noise bench and with the R12/P5 loads.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Noise at ff_hot (uV): total, track, hold
     - Step error at ss_hot
     - Result
   * - as landed (commit bfcb0f7)
     - 187.0, 134.2, 130.2
     - 0.0319 %
     -
   * - A: sense 12 um, sinks 37.6 um
     - 185.5, 134.2, 128.1
     - 0.0219 %
     - the sense devices' noise moves to the sinks; settling better
   * - F: sense 8 um, sinks 40 um
     - 185.5, 134.2, 128.1
     - 0.067 %
     - no gain in noise, settling worse
   * - G: A, top loads and cascodes 1.25 times (slew)
     - 186.2, 134.0, 129.3
     -
     - more noise; its step run was stopped
   * - H: F, top loads 1.25 times
     - 186.0, 134.0, 129.0
     - 0.40 %
     - rings
   * - B: first stage 4/3 (tail, top loads, sinks, cascodes), sense 16 um, C1 7.2 pF
     - 182.1, 134.7, 122.6
     - 0.122 % (20 mV step 0.042 %)
     - slews later and overshoots 10 % at 30 ns; 0.47 mW more
   * - P150: A, pair 150 um
     - 182.0, 129.7, 127.7
     - 0.0228 %
     -
   * - P120: A, pair 120 um
     - 179.6, 126.1, 127.9
     - 0.0241 %
     - committed as d2b774f, then withdrawn: see below
   * - P100: A, pair 100 um
     - 178.3, 123.7, 128.5
     - 0.0244 %
     - offset grows as the pair's area falls
   * - P171s: A, pair 171/0.35 um
     - 176.1, 126.6, 122.4
     - 0.0113 %
     -
   * - Q: pair 171/0.35 um alone
     - 177.4, 126.6, 124.3
     - 0.0159 %
     - adopted (commit 273d970)

The ss_hot step does not see the box. At fs, 1.62 V, 0 C (typical passives) and at
ff, 1.62 V, 105 C with high passives the same copies of the step deck (from ``build/amp/v1_fs0`` and
``v1_cross``) read:

.. list-table::
   :header-rows: 1

   * - Design
     - fs, 1.62 V, 0 C
     - ff, 1.62 V, 105 C, high passives
   * - as landed (bfcb0f7)
     - 0.0348 %
     - 0.0355 %
   * - A
     - 3.13 % (20 mV step 0.060 %)
     - 0.104 %
   * - P120 (the committed d2b774f, through ``signoff sim``)
     - 2.29 %
     - 0.125 % (0.130 % at sf with high passives)
   * - P171s
     - 3.56 %
     - 0.061 %
   * - Q
     - 0.0173 %
     - 0.0168 %

With the sense devices at half their width the sinks carry 85 % instead of 70 % of each folding
node's current. At fs the fast nfet sinks then take nearly all of what the slow pfet pair and top
loads supply, the sense devices run out of range, and the first-stage common mode, which sets the
output stage's gate, recovers slowly after every step. The sense devices' share is therefore a
range over process, not a noise knob. Commit d2b774f (pair 120 um with A) was withdrawn for this
and for its tail, which kept only 76 mV of headroom at ss_cold.


The adopted design reads as follows (``signoff sim`` runs ``build/amp/q_sign``, ``q_extra``,
``q_stress``, ``q_offset``, ``q_box``, ``q_cross`` and ``q_fs0``, all of commit 273d970).

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise (uV)
     - Settling
     - Residue
     - Loop margin (deg), fu (MHz)
     - CM margin (deg)
   * - tt
     - 146.0
     - 0.00015 %
     - 0.07 %
     - 75.4, 51.6
     - 108.0
   * - ss_cold
     - 129.4
     - 0.0031 %
     - 10.6 %
     - 74.8, 48.9
     - 108.4
   * - ss_hot
     - 153.3
     - 0.0159 %
     - 6.4 %
     - 75.4, 40.0
     - 109.7
   * - ff_cold
     - 149.8
     - 0.00035 %
     - 0.0002 %
     - 74.0, 59.9
     - 107.1
   * - ff_hot
     - 177.4
     - 0.00033 %
     - 0.001 %
     - 73.2, 48.5
     - 109.5

Before the change (commit bfcb0f7) the loop read 76.1 degrees at 44.5 MHz (tt), 75.2 at 42.1
(ss_cold), 76.0 at 35.2 (ss_hot) and 74.1 at 42.2 (ff_hot). Over the box: noise 177.3 uV at ff and
176.5 uV at fs, 1.62 V, 105 C with low passives; settling 0.0173 % at fs, 1.62 V, 0 C, 0.0119 %
at fs, 1.62 V, 0 C with low passives, 0.0168 % and 0.0166 % at ff and sf, 1.62 V, 105 C with high
passives. The first-stage CM loop keeps 107.1 to 110.3 degrees, the gain is 90.4 (ss_hot) to
99.35 dB (ss_cold), the start-up takes 0.295 to 0.495 us (ff_hot), the output offset's sigma at tt is 1.615 mV (1.509 mV
before, the pair's area being 0.63 times), and ``stress`` at ff_cold reads 0.1187 ns and 264.8 mV
(0.1149 ns and 263.6 mV before). ``tran`` at tt (reltol 1e-5, run ``build/amp/q_tran``) reads
3.123 mW (3.10 mW before; no current moved), a gain of 1.0009 and 112.55 dB of SFDR. In hold with the
outputs at VCM +- 0.3 V, every amplifier device keeps at least 100 mV of Vds - Vdsat at ss_cold and
ss_hot except the folding sinks M3/M4 (65 and 70 mV, as before: their drain is set by NCAS, which
the bias's cascode rebuild owns); the tail has 167 mV at ss_cold (123 mV before).
