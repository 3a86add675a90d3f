Convergence of the transient benches
====================================

The ``tran`` bench reads the held differential output late in each of 128 hold phases and takes
the SFDR of that record. At the typical corner the circuit's own spurs are smaller than the error
that ngspice leaves in the held samples at its default tolerances, so the figure that CI reported
(89.6 dB) was a property of the solver. We therefore chose the solver settings of ``tran``,
``step``, ``track`` and ``offset`` by running each bench at a ladder of settings and comparing each
figure with the one from the next tighter setting. A figure counts as converged when the next
tighter setting moves it by less than 0.5 dB (dB figures) or by less than the last digit that the
project reports (0.0001 % for settling, 0.01 mV for offset).

Chosen settings
---------------

.. list-table::
   :header-rows: 1

   * - Bench
     - reltol
     - vntol
     - Largest step
     - Method
     - CPU time at tt (s)
   * - ``tran``
     - 1e-5
     - 1 uV
     - 0.1 ns
     - trap
     - 710
   * - ``step``
     - 1e-5
     - 1 uV
     - 0.1 ns
     - trap
     - 111
   * - ``track``
     - 1e-4
     - 1 uV
     - 0.05 ns
     - trap
     - 90
   * - ``offset``
     - 1e-4
     - 1 uV
     - 0.1 ns
     - trap
     - 39 per sample

The CPU times are those of the project's decks on the drawn core, except ``offset``, which is from
the schematic runs. abstol, chgtol and trtol keep ngspice's defaults in every deck. The settings
are written in each deck, ahead of its ``.tran`` line, and not in the ``[spice]`` table of the
sign-off configuration, because every bench needs its own and the AC, noise and stress benches
need none.

What limits the held samples
----------------------------

We found the following.

- Most of the error lands in the third harmonic, and it does not scale with the input. At tt and
  reltol 1e-5 the held HD3 is 1.3 uV at full scale and 1.6 uV at half scale, where a third
  harmonic of the circuit would be eight times smaller. At reltol 1e-6 the half-scale HD3 falls to
  0.08 uV (SFDR 131.8 dB).
- Both the Newton tolerance and the truncation-error tolerance matter, and reltol sets both. At
  reltol 1e-3, trtol 1 took 84 % more time points and left the residual where it was (39.6 and
  38.8 uV rms after the fundamental is removed). At reltol 1e-5, trtol 50 saved 45 % of the time
  points and cost 3.6 dB. vntol of 10 nV instead of 1 uV moved SFDR by 0.1 dB at reltol 1e-5,
  because reltol times the node voltages (about 9 uV) is still larger than vntol.
- Every step of a decade in reltol roughly doubles the CPU time, since the step control tightens
  with it.
- On circuits B to D the tt figure was not resolved by any affordable setting. SFDR rose from
  87 dB at reltol 1e-3 to 102 dB, 113 dB and 118 dB at 1e-4, 1e-5 and 1e-6, and the last step
  still moved it by 5 dB. 1e-6 costs about 21 minutes of one core. The present circuit converges
  at tt: 114.61 dB at reltol 1e-6 and 114.79 dB at 1e-7 (see the note on what limits the held
  SFDR), so its 1e-5 figure in CI reads about 3 dB low.
- At ss_hot the held HD3 of the present circuit is about -105 dBc, above the solver's error at
  reltol 1e-5. On the drawn core with a largest step of 0.5 ns, reltol 1e-4, 1e-5 and 1e-6 give
  102.06 dB, 104.85 dB and 104.88 dB, so reltol has converged at 1e-5 (0.03 dB) and not at 1e-4
  (2.8 dB low).
- The largest step of 0.5 ns is too long. At reltol 1e-5 the ss_hot figure reads 104.85 dB at
  0.5 ns, 106.05 dB at 0.2 ns, 103.80 dB at 0.1 ns and 103.46 dB at 0.05 ns, so it settles only
  below 0.2 ns. Gear at 0.5 ns reads 105.98 dB. The step control sets most steps (about 160 000
  points in 13.3 us, a mean step of 0.08 ns), so 0.1 ns costs little more than 0.5 ns, while
  0.05 ns costs about half as much again.
- ff_cold reads 82.4 dB, 99.9 dB and 112.3 dB at reltol 1e-3, 1e-4 and 1e-5. It is not converged
  at 1e-5 (1e-6 was not run there), and its figure at 1e-5 is already 7 dB above the ss_hot one
  at the same largest step.
- On an earlier circuit (C), ss_hot read 117.6 dB at 1e-5 and 115.8 dB at 1e-6. Where the
  circuit's HD3 and the solver's error are about equal, the looser setting can read high, so a
  figure is trusted only where the next tighter setting confirms it.

No setting that CI can afford brings every figure within 0.5 dB of the next tighter one. On
circuits B to D reltol 1e-6 cost about 21 minutes of one core and still moved the tt figure by
5 dB. We chose reltol
1e-5 with a largest step of 0.1 ns for ``tran``:

- reltol 1e-5 is the loosest setting at which the ss_hot figure, the one that the SFDR row
  judges, no longer moves with reltol (0.03 dB to 1e-6, tried at a largest step of 0.5 ns).
- A largest step of 0.1 ns is within 0.34 dB of 0.05 ns at ss_hot, and costs little more than
  0.5 ns.
- At tt and at half scale the figure is the solver's and reads 5 dB and 26 dB below reltol 1e-6,
  so it is conservative there. ff_cold was not run at 1e-6, but its figure has risen with every
  tighter reltol, and at 1e-5 it is 7 dB above the ss_hot one.

The sign-off figure at ss_hot is therefore 103.8 dB to within about 0.5 dB, 38 dB above the
specification's 66 dB. reltol 1e-6 was not run at a largest step of 0.1 ns, so the two axes were
checked one at a time. A run costs 660 to 710 s of one core on this machine, about four times
the default.

``step``, ``track`` and ``offset`` converge at ordinary settings.

- ``step`` reads its held values with ``meas``, which keeps seven significant digits, so the
  0.6 V held value is resolved to 0.1 uV and ``settle_error_pct`` moves in steps of 0.000017 %.
  At reltol 1e-3 and 1e-4 it reads 0.00022 % and 0.00020 %, at 1e-5 0.00005 % and at 1e-6
  0.00007 %, so 1e-5 agrees with 1e-6 to the reported 0.0001 % and 1e-4 does not.
  ``settle_small_pct`` stays between 0.0002 % and 0.0003 % at every setting. A largest step of
  0.1 ns gives the same ``settle_error_pct`` as 0.05 ns, and a ``settle_small_pct`` lower by
  0.00005 %, in 74 s instead of 125 to 170 s. Both figures stay more than 150 times under the
  limit at every setting.
- ``track`` reads -132.52, -132.53 and -132.53 dBc at reltol 1e-3, 1e-4 and 1e-5 with a largest
  step of 0.02 ns. At 1e-4, 0.01 ns and 0.05 ns read -132.53 and -132.58 dBc. The deck takes
  reltol 1e-4 and 0.05 ns, which runs in 62 s instead of about 210 s.
- ``offset`` moves by up to 0.0094 mV per sample from reltol 1e-3 to 1e-4, and by at most
  0.0002 mV from 1e-4 to 1e-5. The default is within the reported 0.01 mV, but only just, so the
  deck uses 1e-4 at 40 % more time (39 s a sample instead of 28 s). Its largest step was not
  varied.

A deck's ``.options`` line overrides any option that the sign-off configuration sets in
``[spice]``. The ``offset`` deck run with ``reltol=1e-3`` in ``[spice]`` gave the same three
samples, to every printed digit, as a copy run with ``reltol=1e-4``.

With these settings a ``tran`` run takes 11 to 12 minutes of one core at each corner, against
about 3 minutes before, while ``step`` and ``track`` get cheaper. A whole sign-off run has not
been timed with them.

Runs
----

Every row is one run of ``signoff sim CONFIG BENCH --corner CORNER --schematic``, where CONFIG
includes the sign-off configuration and adds the row's options in its ``[spice]`` table, and BENCH
is a copy of the project's deck with its largest step as a parameter (``--at tmax=...``) and
``rusage`` at the end. ``offset`` ran with ``--samples 3``. Rows marked "drawn" ran without
``--schematic``, on the extracted core as CI runs it, and rows marked "deck" ran the project's own
deck with the settings written in it and nothing in ``[spice]``. The full-scale input is 0.3 V per
side (1.2 Vpp differential), and ``--at amp=0.15`` gives half scale. All runs were made on
2026-12-20.

CPU time is the user time of the whole ``signoff sim`` (ngspice and the post script), taken with
``time`` on an 8-core machine whose load average was 5 to 7.5. The same ``tran`` run took 478 s
and 687 s at two different times, so these times are good to about 30 %.

The circuit changed while these runs were made, because the hold amplifier and the bootstrap
switch were being edited in the same tree. The circuit column names the netlist each run saw, and
figures are compared only within one circuit. For each run the commit and the state of
``xschem/`` were recorded, and other uncommitted files were not.

.. list-table::
   :header-rows: 1

   * - Circuit
     - First run (UTC)
     - Commit
     - ``git status --short xschem/``
     - Core
   * - A
     - 02:56
     - bae9e64 with uncommitted changes (the drawn core added to the sign-off configuration)
     - clean
     - drawn
   * - B
     - 03:02
     - bae9e64 with uncommitted changes
     - clean
     - schematic
   * - C
     - 03:19
     - bae9e64 with uncommitted changes
     - ``M xschem/bootsw.sch``
     - schematic
   * - D
     - 03:26
     - bae9e64 with uncommitted changes
     - ``M xschem/bootsw.sch``
     - schematic
   * - E
     - 03:28
     - bae9e64, then 95fea08, with uncommitted changes
     - ``M xschem/bootsw.sch``, ``M xschem/ota.sch``
     - schematic
   * - F
     - 03:45
     - 68db82b, then 2d4ecae
     - clean
     - schematic
   * - G
     - 04:08
     - 2d4ecae with uncommitted changes, then 0de4638 (from 04:50, the same schematics)
     - ``M xschem/ota.sch``, then clean
     - schematic
   * - H
     - 04:10
     - 2d4ecae with uncommitted changes, then 0de4638 (from 04:50, the same schematics)
     - ``M xschem/ota.sch``, then clean
     - drawn

The ``tran`` rows give SFDR and the held third harmonic (HD3).

.. list-table::
   :header-rows: 1

   * - Start (UTC)
     - Circuit
     - Corner
     - Amplitude (V)
     - reltol
     - vntol
     - Largest step (ns)
     - Method
     - SFDR (dB)
     - HD3 (dBc)
     - CPU (s)
   * - 02:56
     - A (drawn)
     - tt
     - 0.3
     - 1e-3
     - 1e-6
     - 0.5
     - trap
     - 91.16
     - -91.16
     - 192
   * - 02:56
     - A (drawn)
     - tt
     - 0.3
     - 1e-3
     - 1e-6
     - 0.5
     - trap, trtol 1
     - 89.42
     - -89.42
     - 290
   * - 03:02
     - B
     - tt
     - 0.3
     - 1e-6
     - 1e-9
     - 0.5
     - trap
     - 118.19
     - -118.19
     - 1249
   * - 03:02
     - B
     - tt
     - 0.3
     - 1e-5
     - 1e-6
     - 0.5
     - trap
     - 113.06
     - -113.06
     - 624
   * - 03:02
     - B
     - tt
     - 0.3
     - 1e-5
     - 1e-8
     - 0.5
     - trap
     - 112.96
     - -112.96
     - 659
   * - 03:13
     - B
     - tt
     - 0.3
     - 1e-5
     - 1e-6
     - 0.5
     - trap, trtol 50
     - 109.44
     - -112.00
     - 348
   * - 03:14
     - B
     - tt
     - 0.3
     - 1e-6
     - 1e-9
     - 0.5
     - trap, trtol 50
     - 116.49
     - -116.49
     - 699
   * - 03:19
     - C
     - tt
     - 0.3
     - 1e-4
     - 1e-6
     - 0.5
     - trap
     - 102.24
     - -102.24
     - 304
   * - 03:24
     - C
     - ss_hot
     - 0.3
     - 1e-6
     - 1e-9
     - 0.5
     - trap
     - 115.76
     - -115.76
     - 1248
   * - 03:24
     - C
     - ss_hot
     - 0.3
     - 1e-5
     - 1e-6
     - 0.5
     - trap
     - 117.60
     - -117.60
     - 590
   * - 03:26
     - D
     - tt
     - 0.3
     - 1e-3
     - 1e-6
     - 0.5
     - trap
     - 87.13
     - -87.13
     - 146
   * - 03:28
     - E
     - ss_hot
     - 0.3
     - 1e-4
     - 1e-6
     - 0.5
     - trap
     - 105.28
     - -109.51
     - 307
   * - 03:34
     - E
     - tt
     - 0.15
     - 1e-6
     - 1e-9
     - 0.5
     - trap
     - 131.75
     - -131.75
     - 1306
   * - 03:34
     - E
     - tt
     - 0.15
     - 1e-5
     - 1e-6
     - 0.5
     - trap
     - 105.24
     - -105.24
     - 609
   * - 03:49
     - F
     - ss_hot
     - 0.3
     - 1e-3
     - 1e-6
     - 0.5
     - trap
     - 84.51
     - -92.07
     - 162
   * - 03:49
     - F
     - ss_hot
     - 0.3
     - 1e-4
     - 1e-6
     - 0.5
     - trap
     - 105.28
     - -109.51
     - 330
   * - 03:52
     - F
     - ss_hot
     - 0.3
     - 1e-5
     - 1e-6
     - 0.5
     - trap
     - 104.68
     - -104.68
     - 662
   * - 03:57
     - F
     - ff_cold
     - 0.3
     - 1e-3
     - 1e-6
     - 0.5
     - trap
     - 82.38
     - -88.46
     - 206
   * - 03:59
     - F
     - ff_cold
     - 0.3
     - 1e-4
     - 1e-6
     - 0.5
     - trap
     - 99.93
     - -99.93
     - 344
   * - 04:01
     - F
     - ff_cold
     - 0.3
     - 1e-5
     - 1e-6
     - 0.5
     - trap
     - 112.27
     - -125.19
     - 655
   * - 04:05
     - F
     - tt
     - 0.15
     - 1e-4
     - 1e-6
     - 0.5
     - trap
     - 92.02
     - -92.02
     - 314
   * - 04:10
     - H (drawn)
     - ss_hot
     - 0.3
     - 1e-6
     - 1e-9
     - 0.5
     - trap
     - 104.88
     - -104.88
     - 1358
   * - 04:11
     - H (drawn)
     - ss_hot
     - 0.3
     - 1e-5
     - 1e-6
     - 0.5
     - trap
     - 104.85
     - -104.85
     - 613
   * - 04:13
     - H (drawn)
     - ss_hot
     - 0.3
     - 1e-4
     - 1e-6
     - 0.5
     - trap
     - 102.06
     - -102.06
     - 368
   * - 04:19
     - H (drawn)
     - tt
     - 0.3
     - 1e-5
     - 1e-6
     - 0.5
     - trap
     - 111.99
     - -111.99
     - 676
   * - 04:22
     - H (drawn)
     - tt
     - 0.3
     - 1e-4
     - 1e-6
     - 0.5
     - trap
     - 99.34
     - -99.34
     - 374
   * - 04:29
     - H (drawn)
     - ss_hot
     - 0.3
     - 1e-5
     - 1e-6
     - 0.2
     - trap
     - 106.05
     - -106.05
     - 687
   * - 04:34
     - H (drawn)
     - ss_hot
     - 0.3
     - 1e-5
     - 1e-6
     - 0.5
     - gear
     - 105.98
     - -105.98
     - 675
   * - 04:42
     - H (drawn)
     - ss_hot
     - 0.3
     - 1e-5
     - 1e-6
     - 0.1
     - trap
     - 103.80
     - -103.80
     - 591
   * - 04:42
     - H (drawn)
     - ss_hot
     - 0.3
     - 1e-5
     - 1e-6
     - 0.2
     - trap, deck
     - 106.05
     - -106.05
     - 478
   * - 04:46
     - H (drawn)
     - tt
     - 0.3
     - 1e-5
     - 1e-6
     - 0.2
     - trap, deck
     - 112.05
     - -112.05
     - 542
   * - 04:57
     - H (drawn)
     - ss_hot
     - 0.3
     - 1e-5
     - 1e-6
     - 0.05
     - trap
     - 103.46
     - -103.46
     - 917
   * - 04:57
     - H (drawn)
     - ss_hot
     - 0.3
     - 1e-5
     - 1e-6
     - 0.1
     - trap, deck
     - 103.80
     - -103.80
     - 663
   * - 04:58
     - H (drawn)
     - tt
     - 0.3
     - 1e-5
     - 1e-6
     - 0.1
     - trap, deck
     - 112.11
     - -112.11
     - 710

The ``step``, ``track`` and ``offset`` rows ran at tt. The last two rows ran the project's decks
with the chosen settings on the drawn core. ``step`` gives ``settle_error_pct`` and
``settle_small_pct``, ``track`` gives ``hd3_dbc``, and ``offset`` gives ``offset_mv`` of the first
three fixed-seed mismatch samples.

.. list-table::
   :header-rows: 1

   * - Start (UTC)
     - Circuit
     - Bench
     - reltol
     - vntol
     - Largest step (ns)
     - Figures
     - CPU (s)
   * - 03:45
     - F
     - step
     - 1e-3
     - 1e-6
     - 0.05
     - 0.00022 %, 0.00030 %
     - 172
   * - 03:45
     - F
     - track
     - 1e-3
     - 1e-6
     - 0.02
     - -132.52 dBc
     - 210
   * - 03:48
     - F
     - offset
     - 1e-3
     - 1e-6
     - 0.1
     - -0.0150, 0.4477, -0.8455 mV
     - 84
   * - 03:49
     - F
     - step
     - 1e-4
     - 1e-6
     - 0.05
     - 0.00020 %, 0.00030 %
     - 168
   * - 03:55
     - F
     - track
     - 1e-4
     - 1e-6
     - 0.02
     - -132.53 dBc
     - 219
   * - 03:56
     - F
     - offset
     - 1e-4
     - 1e-6
     - 0.1
     - -0.0179, 0.4457, -0.8550 mV
     - 118
   * - 04:04
     - F
     - offset
     - 1e-5
     - 1e-6
     - 0.1
     - -0.0179, 0.4458, -0.8547 mV
     - 134
   * - 04:05
     - F
     - track
     - 1e-5
     - 1e-6
     - 0.02
     - -132.53 dBc
     - 205
   * - 04:08
     - G
     - step
     - 1e-5
     - 1e-6
     - 0.05
     - 0.00005 %, 0.00025 %
     - 171
   * - 04:32
     - G
     - offset (deck, reltol=1e-3 in ``[spice]``)
     - 1e-4
     - 1e-6
     - 0.1
     - -0.0178, 0.4453, -0.8550 mV
     - 104
   * - 04:32
     - G
     - offset
     - 1e-4
     - 1e-6
     - 0.1
     - -0.0178, 0.4453, -0.8550 mV
     - 96
   * - 04:35
     - G
     - step
     - 1e-6
     - 1e-9
     - 0.05
     - 0.00007 %, 0.00020 %
     - 216
   * - 04:50
     - G
     - step
     - 1e-5
     - 1e-6
     - 0.05
     - 0.00005 %, 0.00025 %
     - 125
   * - 04:52
     - G
     - step
     - 1e-5
     - 1e-6
     - 0.1
     - 0.00005 %, 0.00020 %
     - 74
   * - 04:52
     - G
     - track
     - 1e-4
     - 1e-6
     - 0.05
     - -132.58 dBc
     - 62
   * - 04:53
     - G
     - track
     - 1e-4
     - 1e-6
     - 0.01
     - -132.53 dBc
     - 272
   * - 05:12
     - H (drawn)
     - step, deck
     - 1e-5
     - 1e-6
     - 0.1
     - 0.00012 %, 0.00020 %
     - 111
   * - 05:12
     - H (drawn)
     - track, deck
     - 1e-4
     - 1e-6
     - 0.05
     - -131.20 dBc
     - 90
