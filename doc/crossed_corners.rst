Crossed corners
===============

The sign-off corners and the corner sweep tie the PDK's resistor and capacitor corners to the
transistor corner: high with ss, low with ff and typical with tt, sf and fs. The specification's
ranges (1.62 to 1.98 V, 0 to 105 C, every process corner) do not tie them. The sampling and boost
capacitors, the amplifier's compensation and output capacitors and the common-mode feedback's
capacitors are cap_mim_m3_1, and the clock generator, the amplifier and the bias use res_high_po.
We therefore ran the shortest bench of every block once at eight crossings of the passives against
the transistors. The run is recorded here and is not part of CI.

Crossings
---------

Each crossing sits at a supply and temperature where its transistor corner reads a worst figure
of the sign-off or of the corner sweep. The run below used a configuration of its own,
``sweep/crossed.toml``; the same eight crossings are now points of ``sweep/corners.toml``, which
``make corners`` runs.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - res and cap
     - Passives in the corner sweep
   * - ss_rclow_1v62_0c
     - ss
     - 1.62 V
     - 0 C
     - low
     - high (ss_cold)
   * - ss_rclow_1v62_105c
     - ss
     - 1.62 V
     - 105 C
     - low
     - high (ss_hot)
   * - ff_rchigh_1v62_105c
     - ff
     - 1.62 V
     - 105 C
     - high
     - low (ff_1v62_105c)
   * - ff_rchigh_1v98_0c
     - ff
     - 1.98 V
     - 0 C
     - high
     - low (ff_cold)
   * - sf_rclow_1v62_105c
     - sf
     - 1.62 V
     - 105 C
     - low
     - typical (sf_1v62_105c)
   * - sf_rchigh_1v62_105c
     - sf
     - 1.62 V
     - 105 C
     - high
     - typical (sf_1v62_105c)
   * - fs_rclow_1v62_0c
     - fs
     - 1.62 V
     - 0 C
     - low
     - typical (fs_1v62_0c)
   * - fs_rchigh_1v62_0c
     - fs
     - 1.62 V
     - 0 C
     - high
     - typical (fs_1v62_0c)

What ran
--------

Seven benches ran at every crossing: ``track`` (input switches), ``amp`` (hold amplifier in its
feedback), ``ota_cm`` (first-stage common-mode loop), ``loop`` (hold loop), ``startup`` (bias and
common-mode feedback from power-up), ``step`` (clock generator and hold settling) and ``vth`` (the
HD3 model's Vth sweep). Every bench of the whole circuit simulates the drawn core from its
extraction and the other blocks from their schematic netlists. ``tran``, ``noise``, ``offset`` and
``stress`` were not run at the crossings.

The crossings ran in four sets of two, one after the other, each with::

    nice -n 10 signoff sim sweep/crossed.toml track amp ota_cm loop startup step vth \
      --corner ss_rclow_1v62_0c,ss_rclow_1v62_105c -j 2 --out build/crossed/ss

and the ``ff``, ``sf`` and ``fs`` pairs in turn. Every set ran on commit 43b9b7f with
``spice/``, ``benches/`` and ``xschem/`` as committed, except that the ``ff``, ``sf`` and ``fs``
sets found ``benches/amp.sp`` changed in the work tree. That change only prints three more figures
(``gain_db_up``, ``gain_db_down`` and ``held_level_v``) and leaves ``gain_db_peak`` as it was.

The four sets took 56 minutes of wall time (14 minutes each) and 96 CPU-minutes, ngspice included,
on a machine shared with other runs. ``loop`` is the longest bench at about 6 minutes a
crossing, ``step``, ``startup``, ``track`` and ``amp`` take about 2 minutes, and ``ota_cm`` and
``vth`` take seconds.

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Worst (crossing)
     - Status
   * - switch_hd3
     - ``track.hd3_dbc``
     - at most -78 dBc
     - -122.7 (ff_rchigh_1v62_105c)
     - met
   * - amp_gain
     - ``amp.gain_db_peak``
     - at least 70 dB
     - 89.98 (sf_rclow_1v62_105c)
     - met
   * - fold_cm_stability
     - ``ota_cm.fold_cm_pm_deg``
     - at least 45 deg
     - 107.1 (sf_rclow_1v62_105c)
     - met
   * - loop_stability
     - ``loop.pm_deg``
     - at least 60 deg
     - 66.03 (fs_rclow_1v62_0c)
     - met
   * - cm_stability
     - ``loop.cm_pm_deg``
     - at least 45 deg
     - 106 (ss_rclow_1v62_0c)
     - met
   * - startup
     - ``startup.settle_us``
     - at most 5 us
     - no value
     - failed at sf_rclow_1v62_105c
   * - settling
     - ``step.settle_error_pct``
     - at most 0.05 %
     - 0.03335 (sf_rchigh_1v62_105c)
     - met
   * - switch_hd3_model
     - ``vth.hd3_follow_dbc``
     - at most -90 dBc
     - -114.7 (ss_rclow_1v62_105c)
     - met

Every figure at every crossing:

.. list-table::
   :header-rows: 1

   * - Crossing
     - switch_hd3
     - amp_gain
     - fold_cm_stability
     - loop_stability
     - cm_stability
     - startup
     - settling
     - switch_hd3_model
   * - ss_rclow_1v62_0c
     - -131.4
     - 99.59
     - 109.1
     - 66.69
     - 106
     - 0.595
     - 0.00225
     - -116.8
   * - ss_rclow_1v62_105c
     - -140.7
     - 91.48
     - 108
     - 67.87
     - 108
     - 0.195
     - 0.01035
     - -114.7
   * - ff_rchigh_1v62_105c
     - -122.7
     - 92.14
     - 108.5
     - 82.46
     - 111.4
     - 0.295
     - 0.03265
     - -114.7
   * - ff_rchigh_1v98_0c
     - -133.7
     - 100.3
     - 109.6
     - 86.02
     - 109.9
     - 0.395
     - 0.0145
     - -125.3
   * - sf_rclow_1v62_105c
     - -135.2
     - 89.98
     - 107.1
     - 73.57
     - 108.3
     - not settled (11.1 mV)
     - 0.0006333
     - -115.8
   * - sf_rchigh_1v62_105c
     - -126.9
     - 90.68
     - 108.4
     - 82.53
     - 111
     - 0.195
     - 0.03335
     - -115.8
   * - fs_rclow_1v62_0c
     - -134.8
     - 99.65
     - 109.2
     - 66.03
     - 106.6
     - 0.195
     - 0.0034
     - -117.5
   * - fs_rchigh_1v62_0c
     - -127.2
     - 99.66
     - 110.5
     - 75.2
     - 108.3
     - 0.095
     - 0.005867
     - -117.5

Start-up fails at sf_rclow_1v62_105c
------------------------------------

The ``startup`` bench reads the output common mode at the end of each of 29 holds after the
supply ramp and prints ``settle_us`` once the error stays within 10 mV of VCM. At
sf_rclow_1v62_105c the error falls to 0.3 mV in the hold that ends 0.1 us after the supply
reaches its value, then climbs to a steady 11.14 mV, which it still holds at the end of the 3 us
record. The bench therefore prints no ``settle_us``, and signoff gives the row no value at any
crossing of that set (sf_rchigh_1v62_105c printed 0.195 us). Nothing was changed to mend it.

A steady error is present at every crossing and every corner that we read. At the end of the
record it is 4.9 to 9.6 mV at the other crossings. With the passives tied to the process it is
9.69 mV at sf_1v62_105c, 8.53 mV at ff_1v62_105c, 7.16 mV at tt_1v62_105c, 7.00 mV at ss_cold,
4.77 mV at fs_1v62_0c and 3.39 mV at fs_1v62_105c (``startup`` at those corners through
``sweep/corners.toml``, same commit, all of them printing a start-up time). The start-up row
therefore judges a static common-mode error as well as the loop's settling, and it is within
0.3 mV of failing at sf_1v62_105c, a corner of the corner sweep.

Passives against transistors
----------------------------

The figures with the passives tied to the process below come from ``loop``, ``startup`` and
``step`` at those corners through ``sweep/corners.toml`` on the same commit. They repeat the
corner sweep's figures for ``loop`` and ``step``.

- The hold loop's phase margin falls by about 9 degrees with low passives: 66.7 and 67.9 degrees
  at ss, against 75.8 (ss_cold) and 76.5 (ss_hot, from the corner sweep) with high passives, and
  66.0 degrees at fs against 70.7 with typical ones. This is the smallest margin of any row here,
  6 degrees above the limit.
- High passives slow the hold loop instead: its unity-gain frequency drops to 38 MHz with 82 degrees
  at ff_rchigh_1v62_105c and sf_rchigh_1v62_105c, and the 0.6 V step settles to 0.033 % at
  CLK + 40 ns against 0.0004 % (ff_1v62_105c) and 0.0014 % (sf_1v62_105c). A study copy of the
  ``step`` deck that writes its waveform shows a plain exponential settling with a time constant of
  about 4 ns there, which crosses 0.05 % at about 38 ns.
- At fs the settling figure does not follow the passives (0.0034 % low, 0.021 % typical,
  0.0059 % high). At tt the response rings through its final value near 23 and 38 ns, so an error
  read at one instant can depend on where such a crossing falls. The fs waveforms were not
  recorded.
- The start-up time reaches 0.595 us at ss_rclow_1v62_0c, against 0.395 us at ss_cold with high
  passives, the worst of the sign-off corners. A READY count that is derived from the sign-off
  corners must cover this.
- The switch HD3 (-122.7 dBc at worst), the amplifier's gain (89.98 dB at worst) and both
  common-mode loops (106 degrees or more) keep wide margins at every crossing.

Fix of the start-up miss
------------------------

The common-mode error is the gap between VCMB from the bias block's replica and the control
voltage that the output stage needs (see the failure note on the output common-mode offset). The
replica pfet went from 18.2 to 17.0 um. A clocked run with the inputs at VCM then reads the output
common mode, 2.9 us in and at the end of a hold, at +0.5 mV (tt), -2.6 mV (sf_rclow_1v62_105c),
-0.8 mV (ss_cold), +4.4 mV (fs_1v62_105c), -0.5 mV (ff_cold) and +0.5 mV (ff_1v62_105c), against
-6.4, -11.1, -7.0 and -3.4 mV for the first four before. The ``startup`` bench was rerun at the
crossings after the fix, with the routed controller in the circuit; its figures are below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - settle_us (us)
     - ready_us (us)
     - ready_margin_us (us)
   * - ss_rclow_1v62_0c
     - 0.295
     - 1.901
     - 1.606
   * - ss_rclow_1v62_105c
     - 0.295
     - 1.901
     - 1.606
   * - ff_rchigh_1v62_105c
     - 0.395
     - 1.901
     - 1.506
   * - ff_rchigh_1v98_0c
     - 0.395
     - 1.901
     - 1.506
   * - sf_rclow_1v62_105c
     - 0.095
     - 1.901
     - 1.806
   * - sf_rchigh_1v62_105c
     - 0.295
     - 1.901
     - 1.606
   * - fs_rclow_1v62_0c
     - 0.095
     - 1.901
     - 1.806
   * - fs_rchigh_1v62_0c
     - 0.195
     - 1.901
     - 1.706

Every crossing now settles, the slowest in 0.395 us, and READY rises at least 1.5 us after the
output common mode has settled. The run was ``signoff sim sweep/crossed.toml startup`` over the
eight crossings, with the circuit and decks of commit c6fb1d8, which were not yet committed when
the run started. The other benches of the
crossed run were not repeated after the fix; they do not depend on the replica's size except
through a common-mode shift of a few millivolts.
