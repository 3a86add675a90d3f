CI time
=======

CI runs ``make test``: the netlists, then the Python tests, the drawn cells and the controller's
flow side by side, then ``signoff run`` on every configuration in ``signoff/`` side by side. The
``spec`` check of ``signoff/kea_hold.toml`` takes nearly all of the time. It runs each bench at the
five sign-off corners (``offset`` at tt over 30 mismatch samples, ``model``, ``logic`` and ``flow``
once), eight runs at a time, and afterwards simulates the three planted faults of the whole
circuit.

Where the time goes
-------------------

Each bench was run once at tt with ``/usr/bin/time signoff sim signoff/kea_hold.toml BENCH --corner
tt`` on commit 1963ce0, four benches side by side on an otherwise idle machine (``offset`` runs its
30 samples eight at a time, and ``model`` runs its own simulations side by side). The table gives
user CPU seconds of one run and of all the runs that CI makes.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU of one run (s)
     - Runs in CI
     - CPU in CI (min)
   * - ``model``
     - 4797
     - 1
     - 80
   * - ``tran``
     - 837
     - 5
     - 70
   * - ``offset`` (30 samples)
     - 1047
     - 1
     - 17
   * - ``loop`` (four transient runs, until this step)
     - 280
     - 5
     - 23
   * - ``startup``
     - 235
     - 5
     - 20
   * - ``track``
     - 219
     - 5
     - 18
   * - ``amp`` (until this step)
     - 156
     - 5
     - 13
   * - ``step``
     - 126
     - 5
     - 11
   * - ``stress`` (two records)
     - 89
     - 5
     - 7
   * - ``vth``
     - 80
     - 5
     - 7
   * - ``noise``
     - 64
     - 5
     - 5
   * - ``headroom``
     - 35
     - 5
     - 3
   * - ``long_track``
     - 14
     - 5
     - 1
   * - ``ota_cm``
     - 3
     - 5
     - 0.3
   * - ``flow`` and ``logic``
     - about 215
     - 1
     - 4

That is about 280 CPU-minutes, so eight cores cannot finish the ``spec`` check in less than 35
minutes even when every run packs perfectly, and a run on a loaded machine is slower per run.
Two entries set the floor. The ``model`` bench runs the whole circuit for 128 held samples at full
and at half scale at reltol 1e-6, because only that setting converges the tt figure that it
compares with the model, and the half-scale record is what shows that the compared spur is the
circuit's and not the solver's. ``tran`` runs the same record at reltol 1e-5 at all five corners.
Together they hold about 150 CPU-minutes, more than half. Neither can be shortened without
comparing the model with the solver's error or judging the SFDR row at fewer corners than the
specification names.

signoff starts the benches in the order of the specification's rows, so ``model`` (the eighth
row) starts only after the five ``tran`` runs, ``track``, ``step``, the 30 ``offset`` samples,
``noise`` and ``stress``, about 20 minutes into the check in the CI run of b5e965c, and its own
26 minutes then ended the check.

What was cut
------------

- ``loop`` now reads both hold loops from ``.ac`` runs in hold, on the operating point that a
  short transient leaves, instead of four transient runs of 1.26 us with injected tones. The same
  runs give the amplifier's gain, so the ``amp`` bench is gone. The two benches took about 440 CPU
  seconds a corner, the new ``loop`` about 140 (run beside other work). At tt the ``.ac`` margins
  read 75.39 degrees (transient 74.99) and 107.38 degrees in common mode (108.18), the unity-gain
  frequency 52.83 MHz (52.85) and the flip switch's resistance 114.4 ohm (114.3), on commit
  b9b3336 against the CI run of b5e965c. The bench now also judges the margins at +-0.6 V of held
  output, and its operating point holds the flip switches' gates through 100 kohm with the same
  checks as the noise bench, where the ``amp`` bench had used 1 Gohm unchecked. Over the sign-off
  corners, in the CI runs of b5e965c (transient) and 3806734 (``.ac``), both on the schematic hold
  stage:

  .. list-table::
     :header-rows: 1

     * - Corner
       - Margin (deg)
       - Common-mode margin (deg)
       - ``amp_gain`` (dB)
     * - tt
       - 74.99 / 75.23
       - 108.18 / 107.38
       - 98.74 / 98.77
     * - ss_cold
       - 75.29 / 75.94
       - 108.63 / 107.85
       - 99.86 / 100.54
     * - ss_hot
       - 75.86 / 76.40
       - 109.89 / 108.88
       - 91.28 / 91.80
     * - ff_cold
       - 73.02 / 73.25
       - 107.34 / 106.33
       - 100.48 / 100.48
     * - ff_hot
       - 72.54 / 72.65
       - 109.61 / 107.08
       - 91.47 / 91.93

  The transient read the loop at twelve tones and interpolated the crossing between them, where
  the ``.ac`` runs read 20 points a decade. The common-mode margin differs most, by 2.5 degrees at
  ff_hot.
- The ``model`` bench runs its transistor record in four pieces a scale instead of two, each
  starting where the unsplit record's input has turned, with up to twelve simulations side by
  side, because it starts late and then ends the check. In the recorded run it took 22 minutes
  from its start against 26 in the run of b5e965c, less than hoped, because the machine was full
  when it started.
- The Python tests, the drawn cells and the flow are built side by side.
- The drawn amplifier has 213 fingers, and Magic extracts each as its own device. With that
  netlist every whole-circuit bench took two to three and a half times as long (``loop`` 465 s
  against 134 s, ``step`` 322 s against 120 s, at tt beside other work). The benches take the
  amplifier's own flat extraction with its parallel fingers joined into one device each (see the
  note on the amplifier's layout), which keeps the schematic's device count.

The drawn hold stage
--------------------

With the flip switches, the amplifier (fingers joined) and the CMFB drawn and extracted, one
``tran`` run at tt took 1322 CPU seconds against 1230 for the schematic hold stage, 7.5 % more,
from ``/usr/bin/time signoff sim signoff/kea_hold.toml tran --corner tt`` on commits e73a576 and
4031c04, run side by side on the same loaded machine. The extraction adds about 400 coupling
capacitors to the whole circuit and one transistor, the amplifier's joined dummies. The same runs
read an SFDR of 106.21 dB against 108.00 dB and a power of 3.180 mW against 3.155 mW.

CI runs
-------

The CI run of 3806734 (clean clone, empty HOME) ended ``SIGNOFF PASS`` for both configurations in
95 minutes of wall time and 365 CPU-minutes, while three other layout jobs and two long
simulations shared the machine, so its time says nothing about an idle run.

The recorded run of 885af64 (clean clone, empty HOME, otherwise idle machine, the hold stage drawn)
ended ``SIGNOFF PASS`` for all five configurations in 48 minutes of wall time and 342 CPU-minutes,
against 43 minutes and 282 CPU-minutes for the run of 75e2765 before the hold stage was drawn and
before the benches of the margin over the whole box (``vth`` on the whole circuit, ``headroom``,
``long_track``) were added. The ``spec`` check of the whole circuit took 41.6 minutes and its
planted faults 4.2 minutes, and the installs, the builds and the Python tests the rest. The
blocks' own configurations ran beside the check in one or two minutes each. Inside the ``spec`` check, from the times of each run's files:

.. list-table::
   :header-rows: 1

   * - Bench
     - Start (min)
     - End (min)
     - Sum of its runs (min)
   * - ``tran``
     - 0
     - 19.0
     - 89
   * - ``track``
     - 0
     - 10.7
     - 27
   * - ``step``
     - 5.7
     - 12.9
     - 11
   * - ``offset``
     - 12.7
     - 18.4
     - 18
   * - ``noise``
     - 17.8
     - 19.2
     - 4.6
   * - ``stress``
     - 18.3
     - 23.3
     - 19
   * - ``model``
     - 18.9
     - 40.9
     - 22
   * - ``loop``
     - 19.0
     - 30.2
     - 42
   * - ``startup``
     - 22.9
     - 41.1
     - 60
   * - ``vth``
     - 30.8
     - 39.4
     - 18
   * - ``headroom``, ``long_track``, ``ota_cm``, ``logic``, ``flow``
     - 30.1
     - 40.4
     - 13

The sums are wall time of runs that shared eight cores with up to twenty other simulations, so
they are longer than the same runs alone. The check ends when ``model`` and ``startup`` end.
Moving ``model_agreement`` ahead in the specification's rows would start the model bench first;
that order is the locked file's, so it was not tried.
