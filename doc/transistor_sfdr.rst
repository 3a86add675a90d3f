What limits the held SFDR
=========================

The ``tran`` bench holds each of 128 samples for 50 ns and reads the differential output 45 ns
after the CLK rising edge. Its SFDR is the ratio of the fundamental to the largest other bin of
that record. In every run below the largest spur is the third harmonic (HD3). HD5 is 8 to 18 dB
below it, and HD2 is below -128 dBc, so the question is what sets the held HD3 at each corner.

At the bench's solver settings (reltol 1e-5, largest step 0.1 ns) the answer depends on the
corner:

- At ss_cold and ss_hot the hold amplifier has not finished settling at the read instant. Its
  large-signal settling tail is the largest part of HD3 at ss_cold and about half of it at ss_hot.
- At tt the settling tail has died out long before the read instant. What is left is an HD3 of
  about -114.7 dBc with two parts of similar size, one that does not depend on the input
  frequency and one that falls with it. Neither part is the switch's track-mode HD3 as the
  ``track`` bench measures it, and the mechanism of the frequency-independent part was not
  identified.
- The tt figure converges at 114.7 dB (reltol 1e-6 and 1e-7 agree to 0.18 dB). The 112.1 dB of
  the CI run at reltol 1e-5 reads 2.6 dB low.

How the mechanisms were separated
---------------------------------

Every run saves the whole waveform, so one run can be read at any instant of the hold. We read
each record from 38 ns to 49 ns after the CLK edge, and took the HD3 as a vector relative to three
times the phase of the fundamental. A static cubic that compresses the peaks then reads 180 deg, one
that expands them reads 0 deg, and a term in quadrature (about +-90 deg) has memory, for example a
track-mode term that grows with the input frequency. The axes were:

.. list-table::
   :header-rows: 1

   * - Axis
     - Settling tail of the hold amplifier
     - Static cubic
     - Track-mode term of the input switch
     - Solver error
   * - Read instant later
     - falls
     - stays
     - stays
     - changes at random
   * - Half amplitude
     - falls by more than 12 dB when slew-limited
     - falls by 12 dB
     - falls by 12 dB
     - does not scale
   * - Input frequency 4.2 times lower
     - stays if every hold starts from zero
     - stays
     - falls by about 12 dB
     - changes at random
   * - Tighter reltol
     - stays
     - stays
     - stays
     - falls

The output is shorted in track, so a hold is expected to start from zero whatever the previous
sample was. It does not do so at the slow corners. Just before the next hold (99 ns after the CLK
edge) the differential output still carries 0.11 % of the previous held value at tt, 6.6 % at
ss_hot and 11.0 % at ss_cold (a fit of that output against the held record). Near Nyquist, where consecutive samples have opposite signs, every
step of the hold amplifier at the slow corners is therefore 7 to 11 % larger than the sample, and
at 1.171875 MHz it is smaller. This memory makes the settling tail depend on the input frequency.

Typical corner
--------------

The tt figure converges, and its HD3 barely moves with the read instant.

- reltol 1e-6 and 1e-7 give 114.61 dB and 114.79 dB. Between 38 ns and 49 ns the two agree to
  0.2 dB at every read instant, and HD2 falls from -169 dBc to -178 dBc, so the solver's own error
  is far below HD3 at both settings.
- HD3 reads between -113.3 dBc and -115.7 dBc from 38 ns to 49 ns, at -116 to -136 deg. The
  settling tail that dominates the slow corners is gone here.
- At 1.171875 MHz (reltol 1e-6) HD3 reads -118.4 dBc at 158 deg, 3.8 dB lower than at
  4.921875 MHz. Split into its compressive and quadrature parts, the compressive part is the same
  at both frequencies (-119.2 dBc and -119.1 dBc), while the quadrature part goes from -116.5 dBc
  to -126.9 dBc and changes its sign.

So the tt HD3 is a frequency-independent compressive term near -119 dBc plus a frequency-dependent
term near -116.5 dBc at 4.921875 MHz, which add to -114.7 dBc.

- The switch's track-mode HD3 from the ``track`` bench is -131.2 dBc at 4.921875 MHz, 15 dB below
  the frequency-dependent term.
- The closed-form switch model of "A 14-bit 100-MS/s CMOS pipelined ADC featuring 83.5-dB SFDR"
  (Section 3.1, Eq. 14) with the p-well on the source gives -120.05 dBc at tt (``vth`` bench). That is
  3.5 dB below the frequency-dependent term and 5.3 dB below the total, and
  it is a track-mode figure, so it cannot stand for the frequency-independent part.
- The hold amplifier's gain in its own feedback is 99.64 dB at zero and 98.85 dB at +-0.6 V
  (``amp`` bench). If the gain falls as the square of the output between those points, this
  compression gives an HD3 of -133 dBc for a feedback factor of one and -127 dBc for one half,
  8 to 14 dB below -119 dBc.

Amplitude was not varied at tt on this circuit, so it is not known whether the compressive part
scales as a cubic.

Slow corners
------------

At ss_hot the 45 ns figure of 103.80 dB is the sum of two HD3 terms of similar size.

- A settling tail in phase with an expanding cubic (0 to 5 deg) falls by about 3.5 dB/ns, from
  -79.1 dBc at 38 ns to -99.9 dBc at 44 ns. A fit of one exponential and a constant to 40 to 49.5 ns
  gives a time constant of 2.5 ns, with the tail at about -101 dBc at 45 ns.
- What remains is about -104.5 dBc at about -125 deg, the phase of the tt term. It sets HD3 from
  46 ns on (-106.3 to -105.9 dBc).
- At half amplitude the tail is 27 dB smaller at 38 ns (-106.2 dBc), so it is slew-limited, and the
  remaining term reads -115.6 dBc from 44 ns on, 10 to 11 dB below full scale, about as a cubic
  would.
- At 1.171875 MHz the tail is 8 dB smaller at 38 ns (-86.9 dBc), because of the memory described
  above. The 45 ns instant then falls in a null between the tail and the remaining term: 44, 45 and
  46 ns read 113.4, 118.6 and 118.2 dB, and 49 ns reads 115.6 dB. The 118.56 dB of that run is
  therefore not a measure of the frequency dependence.
- A 60 ns hold leaves 40 ns of track, and the output then still carries 10.1 % of the previous
  sample when the next hold starts. The 45 ns figure falls to 99.31 dB (HD3 -99.3 dBc at
  -14 deg), 4.5 dB below the 50 ns hold. At 55 ns it reads 108.74 dB, and from 50 ns to 59 ns HD3
  stays at -108.6 to -108.8 dBc at -75 to -88 deg.

At ss_cold the hold amplifier's settling sets the figure.

- reltol 1e-5 and 1e-6 give 96.44 dB and 96.62 dB, and agree within 0.3 dB at every read
  instant, so the CI figure is converged and belongs to the circuit.
- A fast tail (0 deg, -78.9 dBc at 38 ns) cancels a slower compressive one near 41 ns. From 43 ns
  on the slow tail at -145 to -158 deg sets HD3, -96.4 dBc at 45 ns.
- With a 60 ns hold the 45 ns reading is the same (96.37 dB), and the slow tail keeps falling by
  about 1 dB/ns: -101.7 dBc at 50 ns, -106.3 dBc at 55 ns and -107.5 dBc at 59 ns, where its
  phase has turned to -105 deg and a remaining term near -108 dBc takes over.
- At half amplitude the 45 ns figure rises by 18.6 dB to 115.0 dB, more than the 12 dB of a cubic,
  again the sign of a slew-limited tail. From 46 ns on, HD3 stays at -115.2 to -115.3 dBc.
- At 1.171875 MHz the 45 ns figure is 106.31 dB, 9.9 dB higher, with HD3 at 179 deg. The slow
  tail is still compressive but smaller, as the memory of the previous sample predicts. The 60 ns
  hold (15.2 % left of the previous sample instead of 11.0 %) did not move the 45 ns figure,
  so the size of the step alone does not explain the whole frequency dependence at ss_cold.

The ``step`` bench agrees that settling at 40 ns is large-signal at the slow corners. Its
full-scale error is 0.0175 % at ss_hot and 0.0055 % at ss_cold, against 0.00075 % and 0.00015 % for
the 20 mV step, while at tt the two are 0.00012 % and 0.00020 %.

What the model must carry
-------------------------

The agreement is judged at tt, and there the figure is not set by the settling tail nor by the
solver. A model that carries only the closed-form switch HD3 would read about 120 dB against the
transistors' 114.7 dB, outside 3 dB, and would match only by a fitted factor. To match for the
right reason the model needs:

- a frequency-independent compressive cubic of about -119 dBc at 0.3 V per side, whose source
  was not found (the amplifier's gain compression from the ``amp`` bench is 8 to 14 dB too
  small),
- a frequency-dependent term of about -116.5 dBc at 4.921875 MHz in quadrature with it, about
  10 dB lower and of the opposite sign at 1.171875 MHz, of which the switch's track-mode HD3
  explains only a small part,
- the two added as vectors, not as powers or as the larger of the two.

For the slow corners the model also needs the amplifier's large-signal settling read at exactly
45 ns after the CLK edge, including the CLK to hold-phase delay, its slew limit and the incomplete
reset of the output in track (6.6 % and 11.0 % of the previous sample at ss_hot and ss_cold). The
ss_hot HD3 moves by 3.5 dB/ns near the read instant, so a model that is 1 ns off in timing is out
of a 3 dB band there.

The tt figure at reltol 1e-5 reads 2.6 dB below the converged one, so the comparison must be made
against a run at reltol 1e-6 (about 26 minutes of one core on a loaded machine) or 1e-7 (about
41 minutes), not against the CI figure.

Not run
-------

- A hold time of 40 ns at any corner, and any hold time other than 50 ns at tt. The read-instant
  scan within a 50 ns hold covers the read instants of a 40 ns hold, although with a longer track
  phase, which matters at the slow corners.
- tt at half amplitude, ff_cold and ff_hot, and any run on the schematic core.
- tt at reltol 1e-5 on this circuit. The CI figure of 112.1 dB comes from commit 221ac76, and
  ``spice/``, ``xschem/``, ``layout/``, ``benches/tran.sp`` and ``benches/harness.sp`` have not
  changed since.
- Any run that separates the sampling from the hold at tt, for example the charge on the sampling
  capacitors at the sampling instant, an ideal source in place of the 50 ohm one, or an ideal
  amplifier in hold. These are the next runs for the frequency-independent term.

The input record that ``hold_figures`` prints beside SFDR (the differential input at the
interpolated sampling edges) reads 104 to 106 dB at full scale at every corner, below the held
output at tt. It is limited by the interpolation of the sampling edge on the solver's time grid and
is not a reference for the output.

Runs
----

Every run is ``signoff sim CONFIG BENCH --corner CORNER`` on the drawn core, run with ``nice -n 10``
at 8 to 11 load average on an 8-core machine, all on 2026-12-20 at commit 43b9b7f. From 07:56 the
tree held an uncommitted change to ``benches/amp.sp`` (new prints only), and from 09:01 also to
``benches/tran.sp`` (a record in pieces, the same deck at its defaults) and ``benches/step.sp`` (a
new ``wrdata``). ``spice/`` and ``xschem/`` were clean throughout. The full-scale input is 0.3 V per side, and the input frequency
is 4.921875 MHz unless stated. BENCH is ``tran`` for reltol 1e-5, and for the others a copy of
the deck with reltol 1e-6 and vntol 1 nV, reltol 1e-7 and vntol 0.1 nV, or the CLK high time as a
parameter. The largest step is 0.1 ns everywhere. Figures are read 45 ns after the CLK edge, and
for the 60 ns hold also at 55 ns. CPU is the user time of the whole ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - Start (UTC)
     - Corner
     - Amplitude (V)
     - fin (MHz)
     - Hold (ns)
     - reltol
     - SFDR (dB)
     - HD3 (dBc)
     - HD5 (dBc)
     - Largest spur
     - CPU (s)
   * - 07:40
     - tt
     - 0.3
     - 4.921875
     - 50
     - 1e-7
     - 114.79
     - -114.79
     - -133.12
     - HD3
     - 2450
   * - 08:22
     - tt
     - 0.3
     - 4.921875
     - 50
     - 1e-6
     - 114.61
     - -114.61
     - -131.77
     - HD3
     - 1553
   * - 08:24
     - tt
     - 0.3
     - 1.171875
     - 50
     - 1e-6
     - 118.44
     - -118.44
     - -129.79
     - HD3
     - 1485
   * - 07:41
     - ss_hot
     - 0.3
     - 4.921875
     - 50
     - 1e-5
     - 103.80
     - -103.80
     - -112.03
     - HD3
     - 720
   * - 08:09
     - ss_hot
     - 0.15
     - 4.921875
     - 50
     - 1e-5
     - 115.63
     - -115.63
     - -128.70
     - HD3
     - 743
   * - 08:38
     - ss_hot
     - 0.3
     - 1.171875
     - 50
     - 1e-5
     - 118.56
     - -118.56
     - -136.60
     - HD3 (HD7 next, -126.49)
     - 771
   * - 07:41
     - ss_cold
     - 0.3
     - 4.921875
     - 50
     - 1e-5
     - 96.44
     - -96.44
     - -111.50
     - HD3
     - 808
   * - 07:56
     - ss_cold
     - 0.3
     - 4.921875
     - 50
     - 1e-6
     - 96.62
     - -96.62
     - -112.11
     - HD3
     - 1342
   * - 07:56
     - ss_cold
     - 0.3
     - 4.921875
     - 60
     - 1e-5
     - 96.37 (45 ns), 106.29 (55 ns)
     - -96.37, -106.29
     - -113.86, -126.30
     - HD3
     - 738
   * - 08:22
     - ss_cold
     - 0.15
     - 4.921875
     - 50
     - 1e-5
     - 115.00
     - -115.00
     - -122.91
     - HD3
     - 906
   * - 09:01
     - ss_cold
     - 0.3
     - 1.171875
     - 50
     - 1e-5
     - 106.31
     - -106.31
     - -117.12
     - HD3
     - 855
   * - 09:01
     - ss_hot
     - 0.3
     - 4.921875
     - 60
     - 1e-5
     - 99.31 (45 ns), 108.74 (55 ns)
     - -99.31, -108.74
     - -107.78, -121.5
     - HD3
     - 811

The held HD3 of the same records at other read instants, in dBc with its phase in degrees:

.. list-table::
   :header-rows: 1

   * - Run
     - 38 ns
     - 40 ns
     - 42 ns
     - 44 ns
     - 45 ns
     - 46 ns
     - 47 ns
     - 49 ns
   * - tt, 1e-7
     - -114.7 (-127)
     - -113.5 (-135)
     - -113.8 (-133)
     - -114.5 (-128)
     - -114.8 (-125)
     - -115.1 (-123)
     - -115.3 (-120)
     - -115.7 (-116)
   * - tt, 1e-6
     - -114.5 (-128)
     - -113.3 (-136)
     - -113.6 (-133)
     - -114.3 (-129)
     - -114.6 (-126)
     - -114.9 (-123)
     - -115.1 (-121)
     - -115.5 (-117)
   * - tt, 1e-6, 1.171875 MHz
     - -118.0 (158)
     - -115.8 (164)
     - -116.4 (163)
     - -117.7 (160)
     - -118.4 (158)
     - -119.1 (156)
     - -119.8 (154)
     - -120.9 (150)
   * - ss_hot
     - -79.1 (3)
     - -85.0 (0)
     - -91.9 (-5)
     - -99.9 (-22)
     - -103.8 (-40)
     - -106.3 (-66)
     - -106.8 (-89)
     - -105.9 (-109)
   * - ss_hot, 0.15 V
     - -106.2 (-12)
     - -112.0 (-30)
     - -114.9 (-48)
     - -115.6 (-55)
     - -115.6 (-56)
     - -115.6 (-55)
     - -115.5 (-54)
     - -115.2 (-52)
   * - ss_hot, 1.171875 MHz
     - -86.9 (11)
     - -93.8 (14)
     - -102.2 (19)
     - -113.4 (43)
     - -118.6 (83)
     - -118.2 (126)
     - -116.6 (144)
     - -115.6 (152)
   * - ss_cold
     - -78.9 (3)
     - -93.1 (-6)
     - -100.1 (-147)
     - -96.2 (-157)
     - -96.4 (-156)
     - -97.2 (-154)
     - -98.1 (-152)
     - -100.2 (-145)
   * - ss_cold, 1e-6
     - -78.9 (4)
     - -93.1 (-5)
     - -100.4 (-149)
     - -96.4 (-158)
     - -96.6 (-158)
     - -97.4 (-156)
     - -98.4 (-153)
     - -100.5 (-147)
   * - ss_cold, 1.171875 MHz
     - -112.4 (83)
     - -102.4 (-179)
     - -102.4 (-177)
     - -104.8 (-179)
     - -106.3 (179)
     - -107.9 (176)
     - -109.5 (173)
     - -112.3 (165)
   * - ss_cold, 0.15 V
     - -107.6 (-151)
     - -110.1 (-142)
     - -112.9 (-126)
     - -114.6 (-108)
     - -115.0 (-100)
     - -115.2 (-94)
     - -115.3 (-90)
     - -115.3 (-84)

The block benches ran at the same commit (``signoff sim`` of ``track``, ``vth``, ``amp`` and
``step``, from 08:49, 1001 s of CPU for all twelve runs):

.. list-table::
   :header-rows: 1

   * - Corner
     - ``track`` HD3 (dBc)
     - ``vth`` closed-form HD3 (dBc)
     - ``amp`` gain at 0 and +-0.6 V (dB)
     - ``step`` full-scale and 20 mV error (%)
   * - tt
     - -131.20
     - -120.05
     - 99.64, 98.85
     - 0.00012, 0.00020
   * - ss_hot
     - -127.02
     - -114.65
     - 93.09, 91.92
     - 0.0175, 0.00075
   * - ss_cold
     - -125.15
     - -116.84
     - 101.37, 99.13
     - 0.0055, 0.00015

After the fourth noise pass
---------------------------

The hold amplifier's input pair went from W/L = 190/0.5 to 171/0.35 um (commit 273d970; see the
failure note on the hold amplifier's noise). Its W/L is 1.29 times larger, so gm1 and the first
stage's large-signal recovery are faster, and beta rises from 0.68 to about 0.75 at ss_cold, so
the loop is faster too. The ``step`` bench, which reads the 0.6 V step at CLK + 40 ns (5 ns before
the ``tran`` read instant), is the nearest figure of the slew-limited tail of finding R9:

.. list-table::
   :header-rows: 1

   * - Corner
     - Step error, bfcb0f7
     - Step error, 273d970
     - Residue at the next hold
   * - ss_cold
     - 0.0156 %
     - 0.0031 %
     - 10.6 %
   * - ss_hot
     - 0.0319 %
     - 0.0159 %
     - 6.4 %

The step errors come from copies of the step deck with the amplifier swapped
(``build/amp/t_Q_step_sscold``, ``t_Q_step_sshot``) against the runs ``build/amp/r12_sl_*``; the
residue is the step bench's new ``residue_pct`` (``build/amp/q_sign``). The tail at the read instant
is about five times smaller at ss_cold and half at ss_hot.

The held HD3 did not follow it. The ``tran`` copy at reltol 1e-6 and vntol 1 nV at ss_cold
(``build/amp/fine_q_ss_cold``, started 21:55 UTC, read with ``hold_figures.py tran --skip 4
--points 128``) gives 96.21 dB of SFDR (HD3 -96.21 dBc, gain 1.000714), against 95.8 dB before at
the same tolerance: 0.4 dB for a five times smaller 0.6 V step error. So what limits the ss_cold
figure at the read instant is not the step bench's tail. The held record starts each hold from
10.6 % of the previous sample (the memory described above), which a step from a cleared output
does not reproduce, and that is the next thing to separate (a hold record with the output short
strengthened, or read against the previous sample). ss_hot at 1e-6 was not run. The 100 dB aim is
missed at ss_cold.

The residue of the previous sample is unchanged by the pair (10.6 % at ss_cold and 6.4 % at ss_hot
against the 11.0 % and 6.6 % read from the held record above, 0.07 % at tt). It comes from the
output short and the XA/XB short of the track phase, which this pass did not touch, and R9 found that
a longer track does not move the ss_cold figure.

After the headroom changes
--------------------------

The bias's new cascode references, the wider fold sinks (commit b5e965c) and the longer recharge
pfet of ``bootsw`` moved the figures of the clean-clone CI run of b5e965c as follows. In its model
bench the transistors' tt SFDR at reltol 1e-6 reads 108.91 dB against 114.58 dB before, with the
largest spur a third harmonic that falls 13.9 dB at half scale, so the figure is the circuit's. The
model reads 108.11 dB, 0.80 dB under it. The whole circuit's static cubic (``hold_transfer``) grew
from -1.63e-5 to -4.11e-5 per V^2, so the compressive part of the held HD3 is what grew. The pair
change alone read 112.55 dB at tt and the recharge pfet alone 111.82 dB, both at reltol 1e-5 and
against 111.67 dB before, which points at the bias references or the wider sinks; no run has
separated the two. The ``tran`` bench at reltol 1e-5 reads 108.0 dB at tt, 96.7 dB at ss_cold,
105.6 dB at ss_hot, 111.2 dB at ff_cold and 108.6 dB at ff_hot in the same run. The row of 66 dB
keeps 30 dB, the 100 dB aim of the slow corners stays missed at ss_cold, and the tt figure is
worth a look in the next pass on this note.
