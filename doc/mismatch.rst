Mismatch sweep
==============

Made by ``make mc JOBS=2`` on commit 2d4ecae with the amplifier and decks of 0de4638 uncommitted, in 123 minutes of wall time, with ``python/sweep_report.py`` from the signoff output in ``build/mismatch``. The drawn cells (``kea_hold_core``) are simulated from their extracted layout, every other block from its schematic netlist. This run read the decks as they stood when it started: tran at reltol 1e-5 with a 0.2 ns largest step (CI uses 0.1 ns), step at reltol 1e-5 with 0.05 ns (CI uses 0.1 ns) and offset as in CI. It shared the machine at low priority with a CI run and make corners, and two tran samples ran past signoff's 30-minute limit and were stopped.

``offset``, 30 samples (seed = sample number)

.. list-table::
   :header-rows: 1

   * - Seed
     - offset_mv
   * - 1
     - 2.666
   * - 2
     - -2.174
   * - 3
     - -0.4116
   * - 4
     - 0.2874
   * - 5
     - -1.418
   * - 6
     - 0.7386
   * - 7
     - -0.1288
   * - 8
     - -0.4509
   * - 9
     - 0.3944
   * - 10
     - -1.492
   * - 11
     - -0.2012
   * - 12
     - 1.111
   * - 13
     - 1.636
   * - 14
     - -1.622
   * - 15
     - -0.3042
   * - 16
     - -2.146
   * - 17
     - -1.142
   * - 18
     - -2.165
   * - 19
     - -0.9537
   * - 20
     - 0.02722
   * - 21
     - 2.041
   * - 22
     - 0.4855
   * - 23
     - -4.733
   * - 24
     - 0.2361
   * - 25
     - 0.1287
   * - 26
     - -0.9704
   * - 27
     - -0.6784
   * - 28
     - -2.061
   * - 29
     - 0.2991
   * - 30
     - 1.545
   * - Mean
     - -0.3818
   * - Sigma
     - 1.509
   * - Worst
     - -4.733

``tran``, 10 samples (seed = sample number). The runs of seeds 3, 4 gave no value, so the mean, sigma and worst are over the other 8

.. list-table::
   :header-rows: 1

   * - Seed
     - gain
     - sfdr_db
   * - 1
     - 1.001
     - 112.1
   * - 2
     - 1.001
     - 112.5
   * - 3
     - no value
     - no value
   * - 4
     - no value
     - no value
   * - 5
     - 1.001
     - 112.4
   * - 6
     - 1.001
     - 111.2
   * - 7
     - 1.001
     - 109.2
   * - 8
     - 1.001
     - 111.8
   * - 9
     - 1.001
     - 111.1
   * - 10
     - 1.001
     - 110.6
   * - Mean
     - 1.001
     - 111.4
   * - Sigma
     - 7.445e-06
     - 1.119
   * - Worst
     - 1.001
     - 109.2

``step``, 10 samples (seed = sample number)

.. list-table::
   :header-rows: 1

   * - Seed
     - settle_error_pct
   * - 1
     - 6.667e-05
   * - 2
     - 0.0008333
   * - 3
     - 0.0003
   * - 4
     - 0.0001833
   * - 5
     - 0.0005167
   * - 6
     - 0.0002
   * - 7
     - 0.001633
   * - 8
     - 0.0004
   * - 9
     - 0.0007667
   * - 10
     - 0.0012
   * - Mean
     - 0.00061
   * - Sigma
     - 0.0005016
   * - Worst
     - 0.001633

