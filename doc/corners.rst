Corner sweep
============

Made by ``make corners BENCHES="noise step headroom"`` on commit e73a576, in 50 minutes of wall time, with ``python/sweep_report.py`` from the signoff output in ``build/corners``. The drawn cells (``kea_hold_core``, ``flipsw``, ``ota``, ``cmfb``) are simulated from their extracted layout, every other block from its schematic netlist. Its report was drawn again from the same output with --figure step.residue_pct, which prints the residue of the previous sample below. The amplifier's fingers are joined into one device each (see the note on CI time). Other runs shared the machine.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst (corner)
     - Status
   * - settling
     - at most 0.05 %
     - 0.02483 (fs_1v62_105c)
     - met
   * - noise
     - at most 200 uV
     - 180.8 (ff_hot)
     - met
   * - headroom
     - at least 100 mV
     - 97.65 (sf_1v62_0c)
     - missed at sf_1v62_0c

Rows of benches that this sweep did not run: sfdr, switch_hd3, overstress, power, model_agreement, sfdr_stretch, function_tt, function, loop_stability, cm_stability, startup, logic_bench, logic_reset, logic_setup_slack, logic_hold_slack, logic_route, amp_gain, junction_forward, switch_hd3_model, long_track_drive, long_hold_change, fold_cm_stability.

Every figure at every corner, the worst of each row in bold:

.. list-table::
   :header-rows: 1

   * - Corner
     - settling
     - noise
     - headroom
   * - tt
     - 0.002167
     - 149.2
     - 152.4
   * - ss_cold
     - 0.009967
     - 132.5
     - 117.3
   * - ss_hot
     - 0.01143
     - 156.5
     - 114.1
   * - ff_cold
     - 0.001067
     - 153.1
     - 157
   * - ff_hot
     - 0.0009833
     - **180.8**
     - 109.5
   * - tt_1v62_0c
     - 0.00355
     - 142
     - 122.5
   * - tt_1v62_105c
     - 0.00465
     - 167.6
     - 116.2
   * - tt_1v98_0c
     - 0.00155
     - 142.3
     - 165.7
   * - tt_1v98_105c
     - 0.001617
     - 167.8
     - 119.4
   * - ss_1v98_0c
     - 0.0015
     - 132.9
     - 174.1
   * - ss_1v98_105c
     - 0.0015
     - 156.8
     - 112.4
   * - ff_1v62_0c
     - 0.0015
     - 152.8
     - 127.2
   * - ff_1v62_105c
     - 0.002067
     - 180.6
     - 106.5
   * - sf_1v62_0c
     - 0.002367
     - 143
     - **97.65 (missed)**
   * - sf_1v62_105c
     - 0.001517
     - 168.3
     - 112.3
   * - sf_1v98_0c
     - 0.00135
     - 143.5
     - 162
   * - sf_1v98_105c
     - 0.0009167
     - 168.6
     - 108.6
   * - fs_1v62_0c
     - 0.02288
     - 141.2
     - 143.5
   * - fs_1v62_105c
     - **0.02483**
     - 167
     - 113.9
   * - fs_1v98_0c
     - 0.001917
     - 141.3
     - 169.3
   * - fs_1v98_105c
     - 0.008333
     - 167.1
     - 123.2
   * - ss_rclow_1v62_0c
     - 0.01217
     - 152.5
     - 101.6
   * - ss_rclow_1v62_105c
     - 0.006783
     - 180
     - 104.9
   * - ff_rchigh_1v62_105c
     - 0.01167
     - 158.4
     - 114
   * - ff_rchigh_1v98_0c
     - 0.00545
     - 134.9
     - 170.9
   * - sf_rclow_1v62_105c
     - 0.001967
     - 180.4
     - 102.8
   * - sf_rchigh_1v62_105c
     - 0.0135
     - 158.3
     - 105
   * - fs_rclow_1v62_0c
     - 0.0222
     - 152.4
     - 138.6
   * - fs_rchigh_1v62_0c
     - 0.02205
     - 132.1
     - 135.7
   * - tt_rclow_1v62_105c
     - 0.0028
     - 180.1
     - 106.3
   * - tt_rchigh_1v62_105c
     - 0.0004333
     - 157.3
     - 116.1
   * - ss_rctyp_1v62_105c
     - 0.01988
     - 167.1
     - 115.4
   * - ff_rctyp_1v62_105c
     - 0.00145
     - 168.4
     - 115.7
   * - fs_rclow_1v62_105c
     - 0.00905
     - 180
     - 108
   * - fs_rchigh_1v62_105c
     - 0.01363
     - 156.3
     - 105.6

Figures that no row judges, at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``step.residue_pct``
   * - tt
     - 0.04837
   * - ss_cold
     - 8.98
   * - ss_hot
     - 6.082
   * - ff_cold
     - 8.466e-05
   * - ff_hot
     - 0.001178
   * - tt_1v62_0c
     - 1.277
   * - tt_1v62_105c
     - 1.344
   * - tt_1v98_0c
     - 0.002704
   * - tt_1v98_105c
     - 0.01874
   * - ss_1v98_0c
     - 0.03816
   * - ss_1v98_105c
     - 0.1461
   * - ff_1v62_0c
     - 0.05813
   * - ff_1v62_105c
     - 0.1447
   * - sf_1v62_0c
     - 0.2235
   * - sf_1v62_105c
     - 0.4549
   * - sf_1v98_0c
     - 0.001253
   * - sf_1v98_105c
     - 0.01001
   * - fs_1v62_0c
     - 6.925
   * - fs_1v62_105c
     - 4.231
   * - fs_1v98_0c
     - 0.007561
   * - fs_1v98_105c
     - 0.04165
   * - ss_rclow_1v62_0c
     - 5.642
   * - ss_rclow_1v62_105c
     - 3.367
   * - ff_rchigh_1v62_105c
     - 0.5787
   * - ff_rchigh_1v98_0c
     - 0.003482
   * - sf_rclow_1v62_105c
     - 0.2243
   * - sf_rchigh_1v62_105c
     - 0.8109
   * - fs_rclow_1v62_0c
     - 5.447
   * - fs_rchigh_1v62_0c
     - 8.508
   * - tt_rclow_1v62_105c
     - 0.8052
   * - tt_rchigh_1v62_105c
     - 2.053
   * - ss_rctyp_1v62_105c
     - 4.644
   * - ff_rctyp_1v62_105c
     - 0.3104
   * - fs_rclow_1v62_105c
     - 3.057
   * - fs_rchigh_1v62_105c
     - 5.559

Extracted against schematic
---------------------------

The same three benches over the same 35 points ran on the schematic hold stage before it was drawn
(``make corners BENCHES="noise step headroom"`` on commit 4afecff-dirty, the core alone extracted).
The drawn hold stage moves the worst of each row as follows:

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic hold stage
     - Drawn hold stage
   * - settling
     - 0.0151 % (fs_1v62_0c)
     - 0.0248 % (fs_1v62_105c)
   * - noise
     - 178.8 uV (ff_hot)
     - 180.8 uV (ff_hot)
   * - headroom
     - 97.8 mV (sf_1v62_0c)
     - 97.65 mV (sf_1v62_0c)

Settling is slower because the drawn amplifier's fold nodes, first-stage outputs and tail carry
100 to 265 fF of wiring where the estimates gave 6 to 12 fF, which lowers the loop's unity-gain
frequency by about 5 %, and its capacitors come out 4 % larger than drawn. Noise rises with the
lower beta (0.718 against 0.742 at tt). Headroom is set by the bias block, which is not drawn, and
stays where it was. The residue of the previous sample is largest at the slow corners at 1.62 V
(8.98 % at ss_cold, 8.51 % at fs with high passives, 1.62 V, 0 C), against 10.9 % at ss_cold on
the schematic in the CI run of b5e965c; the settling row judges the held value 40 ns into hold,
after the residue has settled out.

Stability, gain and start-up over the box, schematic hold stage
---------------------------------------------------------------

Made by ``signoff sim sweep/corners.toml loop amp ota_cm startup --corner (the 35 points of make corners) -j 8 --out build/corners_loop`` on commit 41beee5, in 58 minutes of wall time, with ``python/sweep_report.py`` from the signoff output in ``build/corners_loop``. The drawn cells (``kea_hold_core``) are simulated from their extracted layout, every other block from its schematic netlist. It ran on the circuit before the hold stage was drawn, when the amplifier's gain still had its own ``amp`` bench (now part of ``loop``), and was not run again on the drawn hold stage.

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
