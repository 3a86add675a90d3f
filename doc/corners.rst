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
