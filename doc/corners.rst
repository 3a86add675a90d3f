Corner sweep
============

Made by ``make corners BENCHES="noise step headroom"`` on commit 4afecff-dirty, in 14 minutes of wall time, with ``python/sweep_report.py`` from the signoff output in ``build/corners``. The drawn cells (``kea_hold_core``) are simulated from their extracted layout, every other block from its schematic netlist. Only noise, step and headroom were run; loop, amp, ota_cm and startup over the same box were not.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst (corner)
     - Status
   * - settling
     - at most 0.05 %
     - 0.01512 (fs_1v62_0c)
     - met
   * - noise
     - at most 200 uV
     - 178.8 (ff_hot)
     - met
   * - headroom
     - at least 100 mV
     - 97.78 (sf_1v62_0c)
     - missed at sf_1v62_0c

Rows of benches that this sweep did not run: sfdr, switch_hd3, overstress, power, model_agreement, sfdr_stretch, function_tt, function, loop_stability, cm_stability, startup, logic_bench, logic_reset, logic_setup_slack, logic_hold_slack, logic_route, junction_forward, amp_gain, switch_hd3_model, long_track_drive, long_hold_change, fold_cm_stability.

Every figure at every corner, the worst of each row in bold:

.. list-table::
   :header-rows: 1

   * - Corner
     - settling
     - noise
     - headroom
   * - tt
     - 0.001283
     - 147.5
     - 151.8
   * - ss_cold
     - 0.0046
     - 130.9
     - 117.5
   * - ss_hot
     - 0.0112
     - 154.8
     - 114.5
   * - ff_cold
     - 0.0006
     - 151.2
     - 156.8
   * - ff_hot
     - 0.00035
     - **178.8**
     - 109.3
   * - tt_1v62_0c
     - 0.002417
     - 140.4
     - 122.7
   * - tt_1v62_105c
     - 0.0022
     - 165.7
     - 115.6
   * - tt_1v98_0c
     - 0.0009833
     - 140.6
     - 165.5
   * - tt_1v98_105c
     - 0.0005167
     - 165.9
     - 119.1
   * - ss_1v98_0c
     - 0.0006667
     - 131.3
     - 172.5
   * - ss_1v98_105c
     - 0.002067
     - 155
     - 111.8
   * - ff_1v62_0c
     - 0.001
     - 151
     - 127.3
   * - ff_1v62_105c
     - 0.0009167
     - 178.7
     - 106.2
   * - sf_1v62_0c
     - 0.001833
     - 141.4
     - **97.78 (missed)**
   * - sf_1v62_105c
     - 0.0006167
     - 166.4
     - 111.7
   * - sf_1v98_0c
     - 0.0009167
     - 141.8
     - 161.9
   * - sf_1v98_105c
     - 0.0003667
     - 166.7
     - 108.8
   * - fs_1v62_0c
     - **0.01512**
     - 139.5
     - 143.6
   * - fs_1v62_105c
     - 0.01462
     - 165.1
     - 114.4
   * - fs_1v98_0c
     - 0.00145
     - 139.6
     - 168.8
   * - fs_1v98_105c
     - 0.004583
     - 165.2
     - 122.5
   * - ss_rclow_1v62_0c
     - 0.005283
     - 150.7
     - 101.7
   * - ss_rclow_1v62_105c
     - 0.0021
     - 178
     - 104.6
   * - ff_rchigh_1v62_105c
     - 0.01
     - 156.7
     - 113.5
   * - ff_rchigh_1v98_0c
     - 0.004917
     - 133.3
     - 169.6
   * - sf_rclow_1v62_105c
     - 0.0009667
     - 178.5
     - 102.6
   * - sf_rchigh_1v62_105c
     - 0.0119
     - 156.6
     - 104.4
   * - fs_rclow_1v62_0c
     - 0.01133
     - 150.6
     - 138.8
   * - fs_rchigh_1v62_0c
     - 0.01105
     - 130.5
     - 136.9
   * - tt_rclow_1v62_105c
     - 0.001167
     - 178.2
     - 106.1
   * - tt_rchigh_1v62_105c
     - 0.00035
     - 155.6
     - 115.4
   * - ss_rctyp_1v62_105c
     - 0.01125
     - 165.2
     - 114.8
   * - ff_rctyp_1v62_105c
     - 0.00045
     - 166.6
     - 115.1
   * - fs_rclow_1v62_105c
     - 0.0025
     - 178
     - 107.7
   * - fs_rchigh_1v62_105c
     - 0.01327
     - 154.6
     - 105.9


Stability, gain and start-up over the box
-----------------------------------------

Made by ``signoff sim sweep/corners.toml loop amp ota_cm startup --corner (the 35 points of make corners) -j 8 --out build/corners_loop`` on commit 41beee5, in 58 minutes of wall time, with ``python/sweep_report.py`` from the signoff output in ``build/corners_loop``. The drawn cells (``kea_hold_core``) are simulated from their extracted layout, every other block from its schematic netlist. It ran after the sweep above, on the same circuit, and is the second half of the same box.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst (corner)
     - Status
   * - loop_stability
     - at least 60 deg
     - 63.48 (fs_rclow_1v62_0c)
     - met
   * - cm_stability
     - at least 45 deg
     - 106.4 (ss_rclow_1v62_0c)
     - met
   * - startup
     - at most 5 us
     - 0.495 (ff_hot)
     - met
   * - amp_gain
     - at least 70 dB
     - 89.62 (sf_rclow_1v62_105c)
     - met
   * - fold_cm_stability
     - at least 45 deg
     - 107.8 (sf_rclow_1v62_105c)
     - met

Rows of benches that this sweep did not run: sfdr, switch_hd3, settling, noise, overstress, power, model_agreement, sfdr_stretch, function_tt, function, logic_bench, logic_reset, logic_setup_slack, logic_hold_slack, logic_route, headroom, junction_forward, switch_hd3_model, long_track_drive, long_hold_change.

Every figure at every corner, the worst of each row in bold:

.. list-table::
   :header-rows: 1

   * - Corner
     - loop_stability
     - cm_stability
     - startup
     - amp_gain
     - fold_cm_stability
   * - tt
     - 74.99
     - 108.2
     - 0.395
     - 98.74
     - 110.5
   * - ss_cold
     - 75.28
     - 108.6
     - 0.195
     - 99.86
     - 111.9
   * - ss_hot
     - 75.86
     - 109.9
     - 0.295
     - 91.28
     - 109.9
   * - ff_cold
     - 73.02
     - 107.3
     - 0.395
     - 100.5
     - 110.1
   * - ff_hot
     - 72.54
     - 109.6
     - **0.495**
     - 91.47
     - 108.1
   * - tt_1v62_0c
     - 73.81
     - 108.3
     - 0.195
     - 99.14
     - 111.1
   * - tt_1v62_105c
     - 73.93
     - 109.2
     - 0.295
     - 90.7
     - 109
   * - tt_1v98_0c
     - 75.56
     - 109.1
     - 0.395
     - 101.2
     - 111
   * - tt_1v98_105c
     - 75.24
     - 109.7
     - 0.495
     - 92.21
     - 109
   * - ss_1v98_0c
     - 77.33
     - 109.6
     - 0.395
     - 102
     - 112
   * - ss_1v98_105c
     - 77.32
     - 110
     - 0.495
     - 92.56
     - 110
   * - ff_1v62_0c
     - 71.51
     - 107.5
     - 0.295
     - 98.64
     - 110.1
   * - ff_1v62_105c
     - 71.36
     - 108.3
     - 0.295
     - 89.83
     - 108.1
   * - sf_1v62_0c
     - 77.89
     - 108.1
     - 0.495
     - 97.81
     - 110.4
   * - sf_1v62_105c
     - 76.86
     - 109.7
     - 0.295
     - 89.86
     - 108.6
   * - sf_1v98_0c
     - 79.59
     - 109.3
     - 0.395
     - 100.6
     - 110.6
   * - sf_1v98_105c
     - 78.14
     - 109.8
     - 0.495
     - 91.45
     - 108.7
   * - fs_1v62_0c
     - 68.86
     - 107.9
     - 0.095
     - 100.1
     - 111.7
   * - fs_1v62_105c
     - 70.58
     - 109.2
     - 0.395
     - 91.27
     - 109.5
   * - fs_1v98_0c
     - 70.73
     - 107.3
     - 0.395
     - 101.8
     - 111.6
   * - fs_1v98_105c
     - 71.94
     - 109.8
     - 0.495
     - 92.65
     - 109.4
   * - ss_rclow_1v62_0c
     - 64.88
     - **106.4**
     - 0.395
     - 99.81
     - 110.6
   * - ss_rclow_1v62_105c
     - 66.29
     - 108
     - 0.295
     - 91.34
     - 108.5
   * - ff_rchigh_1v62_105c
     - 81.22
     - 110.7
     - 0.395
     - 89.92
     - 109.8
   * - ff_rchigh_1v98_0c
     - 83.99
     - 111.8
     - 0.395
     - 100.5
     - 111.9
   * - sf_rclow_1v62_105c
     - 71.83
     - 108.3
     - 0.195
     - **89.62**
     - **107.8**
   * - sf_rchigh_1v62_105c
     - 81.67
     - 111.1
     - 0.295
     - 89.9
     - 109.4
   * - fs_rclow_1v62_0c
     - **63.48**
     - 106.8
     - 0.095
     - 100.1
     - 111.1
   * - fs_rchigh_1v62_0c
     - 73.94
     - 108.6
     - 0.195
     - 100.4
     - 112.4
   * - tt_rclow_1v62_105c
     - 68.98
     - 108.7
     - 0.295
     - 90.62
     - 108.3
   * - tt_rchigh_1v62_105c
     - 78.69
     - 110.2
     - 0.395
     - 90.62
     - 109.8
   * - ss_rctyp_1v62_105c
     - 71.16
     - 108.3
     - 0.295
     - 91.38
     - 109.2
   * - ff_rctyp_1v62_105c
     - 76.39
     - 109.1
     - 0.295
     - 89.94
     - 108.9
   * - fs_rclow_1v62_105c
     - 65.72
     - 108
     - 0.395
     - 91.32
     - 108.8
   * - fs_rchigh_1v62_105c
     - 75.28
     - 110.2
     - 0.395
     - 91.06
     - 110.2
