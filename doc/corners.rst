Corner sweep
============

Made by ``make corners JOBS=6`` on commit 2d4ecae with the amplifier and decks of 0de4638 uncommitted, in 137 minutes of wall time, with ``python/sweep_report.py`` from the signoff output in ``build/corners``. The drawn cells (``kea_hold_core``) are simulated from their extracted layout, every other block from its schematic netlist. This run read the decks as they stood when it started: tran at reltol 1e-5 with a 0.2 ns largest step (CI uses 0.1 ns), step at reltol 1e-5 with 0.05 ns (CI uses 0.1 ns) and track at reltol 1e-4 with 0.02 ns (CI uses 0.05 ns). It shared the machine with a CI run and make mc for most of its time.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst (corner)
     - Status
   * - sfdr
     - at least 66 dB
     - no value
     - missed at tt, ss_cold, ss_hot, ff_cold, ff_hot, tt_1v62_0c, tt_1v62_105c, tt_1v98_0c, tt_1v98_105c, ss_1v98_0c, ss_1v98_105c, ff_1v62_0c, ff_1v62_105c, sf_1v62_0c, sf_1v62_105c, sf_1v98_0c, sf_1v98_105c, fs_1v62_0c, fs_1v62_105c, fs_1v98_0c, fs_1v98_105c
   * - switch_hd3
     - at most -78 dBc
     - -120.7 (ff_1v62_105c)
     - met
   * - settling
     - at most 0.05 %
     - 0.02068 (fs_1v62_0c)
     - met
   * - noise
     - at most 200 uV
     - 212.8 (ff_1v62_105c)
     - missed at ff_1v62_105c, fs_1v62_105c
   * - overstress
     - at most 1 ns
     - 0.1799 (ss_1v98_0c)
     - met
   * - power
     - at most 3.6 mW
     - no value
     - missed at tt, ss_cold, ss_hot, ff_cold, ff_hot, tt_1v62_0c, tt_1v62_105c, tt_1v98_0c, tt_1v98_105c, ss_1v98_0c, ss_1v98_105c, ff_1v62_0c, ff_1v62_105c, sf_1v62_0c, sf_1v62_105c, sf_1v98_0c, sf_1v98_105c, fs_1v62_0c, fs_1v62_105c, fs_1v98_0c, fs_1v98_105c
   * - model_agreement
     - at most 3 dB
     - no value
     - missed at tt, ss_cold, ss_hot, ff_cold, ff_hot, tt_1v62_0c, tt_1v62_105c, tt_1v98_0c, tt_1v98_105c, ss_1v98_0c, ss_1v98_105c, ff_1v62_0c, ff_1v62_105c, sf_1v62_0c, sf_1v62_105c, sf_1v98_0c, sf_1v98_105c, fs_1v62_0c, fs_1v62_105c, fs_1v98_0c, fs_1v98_105c
   * - sfdr_stretch
     - at least 72 dB
     - no value
     - stretch, gates nothing
   * - function_tt
     - 0.98 to 1.01
     - no value
     - missed at tt, ss_cold, ss_hot, ff_cold, ff_hot, tt_1v62_0c, tt_1v62_105c, tt_1v98_0c, tt_1v98_105c, ss_1v98_0c, ss_1v98_105c, ff_1v62_0c, ff_1v62_105c, sf_1v62_0c, sf_1v62_105c, sf_1v98_0c, sf_1v98_105c, fs_1v62_0c, fs_1v62_105c, fs_1v98_0c, fs_1v98_105c
   * - function
     - 0.98 to 1.01
     - no value
     - missed at tt, ss_cold, ss_hot, ff_cold, ff_hot, tt_1v62_0c, tt_1v62_105c, tt_1v98_0c, tt_1v98_105c, ss_1v98_0c, ss_1v98_105c, ff_1v62_0c, ff_1v62_105c, sf_1v62_0c, sf_1v62_105c, sf_1v98_0c, sf_1v98_105c, fs_1v62_0c, fs_1v62_105c, fs_1v98_0c, fs_1v98_105c
   * - loop_stability
     - at least 60 deg
     - 70.66 (fs_1v62_0c)
     - met
   * - cm_stability
     - at least 45 deg
     - 107 (ff_cold)
     - met
   * - startup
     - at most 5 us
     - no value
     - missed at tt, ss_cold, ss_hot, ff_cold, ff_hot, tt_1v62_0c, tt_1v62_105c, tt_1v98_0c, tt_1v98_105c, ss_1v98_0c, ss_1v98_105c, ff_1v62_0c, ff_1v62_105c, sf_1v62_0c, sf_1v62_105c, sf_1v98_0c, sf_1v98_105c, fs_1v62_0c, fs_1v62_105c, fs_1v98_0c, fs_1v98_105c
   * - logic_bench
     - at most 0
     - no value
     - missed at tt, ss_cold, ss_hot, ff_cold, ff_hot, tt_1v62_0c, tt_1v62_105c, tt_1v98_0c, tt_1v98_105c, ss_1v98_0c, ss_1v98_105c, ff_1v62_0c, ff_1v62_105c, sf_1v62_0c, sf_1v62_105c, sf_1v98_0c, sf_1v98_105c, fs_1v62_0c, fs_1v62_105c, fs_1v98_0c, fs_1v98_105c
   * - logic_reset
     - at most 0
     - no value
     - missed at tt, ss_cold, ss_hot, ff_cold, ff_hot, tt_1v62_0c, tt_1v62_105c, tt_1v98_0c, tt_1v98_105c, ss_1v98_0c, ss_1v98_105c, ff_1v62_0c, ff_1v62_105c, sf_1v62_0c, sf_1v62_105c, sf_1v98_0c, sf_1v98_105c, fs_1v62_0c, fs_1v62_105c, fs_1v98_0c, fs_1v98_105c
   * - logic_setup_slack
     - at least 0 ns
     - no value
     - missed at tt, ss_cold, ss_hot, ff_cold, ff_hot, tt_1v62_0c, tt_1v62_105c, tt_1v98_0c, tt_1v98_105c, ss_1v98_0c, ss_1v98_105c, ff_1v62_0c, ff_1v62_105c, sf_1v62_0c, sf_1v62_105c, sf_1v98_0c, sf_1v98_105c, fs_1v62_0c, fs_1v62_105c, fs_1v98_0c, fs_1v98_105c
   * - logic_hold_slack
     - at least 0 ns
     - no value
     - missed at tt, ss_cold, ss_hot, ff_cold, ff_hot, tt_1v62_0c, tt_1v62_105c, tt_1v98_0c, tt_1v98_105c, ss_1v98_0c, ss_1v98_105c, ff_1v62_0c, ff_1v62_105c, sf_1v62_0c, sf_1v62_105c, sf_1v98_0c, sf_1v98_105c, fs_1v62_0c, fs_1v62_105c, fs_1v98_0c, fs_1v98_105c
   * - logic_route
     - at most 0
     - no value
     - missed at tt, ss_cold, ss_hot, ff_cold, ff_hot, tt_1v62_0c, tt_1v62_105c, tt_1v98_0c, tt_1v98_105c, ss_1v98_0c, ss_1v98_105c, ff_1v62_0c, ff_1v62_105c, sf_1v62_0c, sf_1v62_105c, sf_1v98_0c, sf_1v98_105c, fs_1v62_0c, fs_1v62_105c, fs_1v98_0c, fs_1v98_105c
   * - junction_forward
     - at most 300 mV
     - 263.9 (ff_1v62_0c)
     - met
   * - amp_gain
     - at least 70 dB
     - 90.43 (sf_1v62_105c)
     - met
   * - switch_hd3_model
     - at most -90 dBc
     - -114.7 (ss_hot)
     - met
   * - fold_cm_stability
     - at least 45 deg
     - 107 (ff_1v62_105c)
     - met

Every figure at every corner, the worst of each row in bold:

.. list-table::
   :header-rows: 1

   * - Corner
     - sfdr
     - switch_hd3
     - settling
     - noise
     - overstress
     - power
     - model_agreement
     - sfdr_stretch
     - function_tt
     - function
     - loop_stability
     - cm_stability
     - startup
     - logic_bench
     - logic_reset
     - logic_setup_slack
     - logic_hold_slack
     - logic_route
     - junction_forward
     - amp_gain
     - switch_hd3_model
     - fold_cm_stability
   * - tt
     - no value
     - -131.2
     - 0.0001
     - 155
     - 0.1427
     - no value
     - no value
     - no value
     - no value
     - no value
     - 76.67
     - 109.3
     - no value
     - no value
     - no value
     - no value
     - no value
     - no value
     - 237.7
     - 98.85
     - -120
     - 108.9
   * - ss_cold
     - no value
     - -125.2
     - 0.005533
     - 136.9
     - 0.1799
     - no value
     - no value
     - no value
     - no value
     - no value
     - 75.77
     - 108
     - no value
     - no value
     - no value
     - no value
     - no value
     - no value
     - 221.3
     - 99.13
     - -116.8
     - 110.1
   * - ss_hot
     - no value
     - -127
     - 0.01753
     - 162.4
     - 0.1641
     - no value
     - no value
     - no value
     - no value
     - no value
     - 76.5
     - 109.7
     - no value
     - no value
     - no value
     - no value
     - no value
     - no value
     - 220.7
     - 91.92
     - **-114.7**
     - 109.2
   * - ff_cold
     - no value
     - -138.1
     - 0.0001833
     - 159.9
     - 0.1168
     - no value
     - no value
     - no value
     - no value
     - no value
     - 75.78
     - **107**
     - no value
     - no value
     - no value
     - no value
     - no value
     - no value
     - 263.9
     - 100.1
     - -125.3
     - 107.9
   * - ff_hot
     - no value
     - -126.9
     - 0.0002167
     - 196.1
     - 0.1062
     - no value
     - no value
     - no value
     - no value
     - no value
     - 74.66
     - 108.3
     - no value
     - no value
     - no value
     - no value
     - no value
     - no value
     - 261.2
     - 92.4
     - -119.8
     - 107.1
   * - tt_1v62_0c
     - no value
     - -129
     - 0.001317
     - 147.5
     - 0.1445
     - no value
     - no value
     - no value
     - no value
     - no value
     - 75.5
     - 107.7
     - no value
     - no value
     - no value
     - no value
     - no value
     - no value
     - 239.2
     - 98.65
     - -118
     - 109
   * - tt_1v62_105c
     - no value
     - -134.1
     - 0.0006333
     - 180.6
     - 0.1346
     - no value
     - no value
     - no value
     - no value
     - no value
     - 75.35
     - 109.2
     - no value
     - no value
     - no value
     - no value
     - no value
     - no value
     - 240.7
     - 91.35
     - -115.4
     - 108.1
   * - tt_1v98_0c
     - no value
     - -133.1
     - 8.333e-05
     - 148.1
     - 0.1445
     - no value
     - no value
     - no value
     - no value
     - no value
     - 77.59
     - 107.8
     - no value
     - no value
     - no value
     - no value
     - no value
     - no value
     - 239.2
     - 101.2
     - -123.2
     - 109.2
   * - tt_1v98_105c
     - no value
     - -136.6
     - 0.0004
     - 176.6
     - 0.1346
     - no value
     - no value
     - no value
     - no value
     - no value
     - 76.73
     - 109
     - no value
     - no value
     - no value
     - no value
     - no value
     - no value
     - 240.7
     - 92.77
     - -120.6
     - 108.3
   * - ss_1v98_0c
     - no value
     - -130
     - 0.0009
     - 137.6
     - **0.1799**
     - no value
     - no value
     - no value
     - no value
     - no value
     - 78.36
     - 109
     - no value
     - no value
     - no value
     - no value
     - no value
     - no value
     - 221.3
     - 102.1
     - -122.3
     - 110.4
   * - ss_1v98_105c
     - no value
     - -130.6
     - 0.00145
     - 162.7
     - 0.1641
     - no value
     - no value
     - no value
     - no value
     - no value
     - 78.09
     - 109.8
     - no value
     - no value
     - no value
     - no value
     - no value
     - no value
     - 220.7
     - 93.13
     - -120
     - 109.4
   * - ff_1v62_0c
     - no value
     - -133.8
     - 8.333e-05
     - 159.5
     - 0.1168
     - no value
     - no value
     - no value
     - no value
     - no value
     - 74.21
     - 107.8
     - no value
     - no value
     - no value
     - no value
     - no value
     - no value
     - **263.9**
     - 98.31
     - -120.1
     - 107.8
   * - ff_1v62_105c
     - no value
     - **-120.7**
     - 0.0004
     - **212.8 (missed)**
     - 0.1062
     - no value
     - no value
     - no value
     - no value
     - no value
     - 73.46
     - 108.4
     - no value
     - no value
     - no value
     - no value
     - no value
     - no value
     - 261.2
     - 91.74
     - -114.7
     - **107**
   * - sf_1v62_0c
     - no value
     - -128.2
     - 0.001117
     - 148.6
     - 0.1498
     - no value
     - no value
     - no value
     - no value
     - no value
     - 79.33
     - 107.5
     - no value
     - no value
     - no value
     - no value
     - no value
     - no value
     - 236.1
     - 97.63
     - -118.4
     - 108.2
   * - sf_1v62_105c
     - no value
     - -130.6
     - 0.001417
     - 175.9
     - 0.1408
     - no value
     - no value
     - no value
     - no value
     - no value
     - 78.1
     - 109.6
     - no value
     - no value
     - no value
     - no value
     - no value
     - no value
     - 246.4
     - **90.43**
     - -115.8
     - 107.7
   * - sf_1v98_0c
     - no value
     - -133.1
     - 0.001017
     - 149.5
     - 0.1498
     - no value
     - no value
     - no value
     - no value
     - no value
     - 81.45
     - 108.6
     - no value
     - no value
     - no value
     - no value
     - no value
     - no value
     - 236.1
     - 100.6
     - -123.5
     - 108.7
   * - sf_1v98_105c
     - no value
     - -133.6
     - 0.002217
     - 176
     - 0.1408
     - no value
     - no value
     - no value
     - no value
     - no value
     - 79.49
     - 110.2
     - no value
     - no value
     - no value
     - no value
     - no value
     - no value
     - 246.4
     - 91.88
     - -121
     - 107.9
   * - fs_1v62_0c
     - no value
     - -130.7
     - **0.02068**
     - 146.5
     - 0.1394
     - no value
     - no value
     - no value
     - no value
     - no value
     - **70.66**
     - 107.6
     - no value
     - no value
     - no value
     - no value
     - no value
     - no value
     - 223.9
     - 99.51
     - -117.5
     - 109.8
   * - fs_1v62_105c
     - no value
     - -124.5
     - 0.006667
     - 211.5 (missed)
     - 0.127
     - no value
     - no value
     - no value
     - no value
     - no value
     - 72.11
     - 109.1
     - no value
     - no value
     - no value
     - no value
     - no value
     - no value
     - 222.4
     - 93.24
     - -115
     - 108.6
   * - fs_1v98_0c
     - no value
     - -132.8
     - 0.00235
     - 146.9
     - 0.1394
     - no value
     - no value
     - no value
     - no value
     - no value
     - 72.79
     - 107.3
     - no value
     - no value
     - no value
     - no value
     - no value
     - no value
     - 223.9
     - 101.7
     - -122.9
     - 109.8
   * - fs_1v98_105c
     - no value
     - -130.5
     - 0.0018
     - 184.9
     - 0.127
     - no value
     - no value
     - no value
     - no value
     - no value
     - 73.52
     - 108
     - no value
     - no value
     - no value
     - no value
     - no value
     - no value
     - 222.4
     - 94.1
     - -120.3
     - 108.7
