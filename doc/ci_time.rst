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
  checks as the noise bench, where the ``amp`` bench had used 1 Gohm unchecked.
- The ``model`` bench runs its transistor record in four pieces a scale instead of two, each
  starting where the unsplit record's input has turned, with up to twelve simulations side by
  side. Its CPU stays the same and its own time roughly halves, which matters because it starts
  late.
- The Python tests, the drawn cells and the flow are built side by side.
- The drawn amplifier has 213 fingers, and Magic extracts each as its own device. With that
  netlist every whole-circuit bench took two to three and a half times as long (``loop`` 465 s
  against 134 s, ``step`` 322 s against 120 s, at tt beside other work). The benches take the
  amplifier's own flat extraction with its parallel fingers joined into one device each (see the
  note on the amplifier's layout), which keeps the schematic's device count.

CI runs
-------

The CI run of 3806734 (clean clone, empty HOME) ended ``SIGNOFF PASS`` for both configurations in
95 minutes of wall time and 365 CPU-minutes, while three other layout jobs and two long
simulations shared the machine, so its time says nothing about an idle run.
