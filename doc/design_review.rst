Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation, against the
specification alone. A second reading of the plan added three cases (C1 to C3), and a review of the
first whole circuit, from its netlists, a rerun of ``tran`` with the plate and phase nodes saved and
a whole CI run, added R1 to R7. A review of the whole landed circuit (its netlists, the bias and
bootstrap simulated at the sign-off corners, long forced-track runs, the held spectrum at ss_cold at
reltol 1e-6 and ``make typ`` run as a new user would) added R8 to R14. Runs of power-up and of a
long clock stop on the whole circuit added R15. Each finding below changed the design, its benches
or its stated conditions. None eases a limit. The last column names the bench and the figure that show the fix holding, with the corners
at which the sign-off runs it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - Plain transmission-gate flip switches are off near VCM at ss_cold (1.62 V, output at 0.81 V),
       which puts a pole of tens of kilohms below the loop crossover and leaves 5 to 13 degrees of
       phase margin.
     - High
     - The flip switches are bootstrapped, with p-wells that follow their source. The track-phase
       output short is built from lvt devices.
     - ``loop``: ``pm_deg`` and ``flip_ohm`` at every corner; ``step``: ``settle_error_pct`` and
       ``settle_small_pct`` (a 20 mV held value).
   * - O2
     - VBP of 0.5 V leaves a pfet input pair no headroom at ss_cold (common source above the supply).
     - High
     - VBP near 0.15 V from the bias block, pair n-well on its common source, and the early phase
       closes the bottom plates no later than the input switches turn on.
     - ``loop``: ``tail_vsd_v`` and ``gain_db_mid`` at ss_cold; ``tran``: ``gain`` at ss_cold.
   * - O3
     - The block diagram closed the hold loop with positive feedback.
     - High
     - BOTP drives the amplifier's inverting input for OUTP.
     - ``tran``: signed ``gain`` (function_tt, function); ``loop``: ``low_phase_deg``, near 0
       degrees at 100 Hz for negative feedback and 180 for positive, and ``pm_deg``.
   * - O4
     - Offset and noise budgets left out 1/beta, the amplifier's noise factor was optimistic, and
       a ``.noise`` integrated to Nyquist under-reads.
     - Medium
     - Input pair of about 90 to 100 um^2, amplifier noise band set by its compensation, track term
       integrated to 50 GHz and scaled by 1/beta, hold term to 20 f_u.
     - ``offset``: ``offset_mv`` over 30 seeded samples; ``noise``: ``beta``,
       ``vn_track_raw_uv``, ``vn_track_uv``, ``vn_hold_uv`` and ``vn_uv``.
   * - O5
     - Settling was timed from the hold phase instead of the CLK edge, and 7.6 time constants is
       0.05 %, not 0.02 %.
     - Medium
     - Settling is timed from the CLK rising edge at the pin. Loop unity-gain frequency at least
       55 MHz with 60 degrees at ss_hot. Non-overlap bounded at ff_cold and ss_hot.
     - ``step``: ``settle_error_pct`` and ``clk_to_ph2_ns`` at every corner.
   * - B1
     - A single folded cascode loses its gain at the peaks of the output swing at 1.62 V, giving
       HD3 of -69 to -60 dBc.
     - High
     - Two-stage amplifier, folded-cascode first stage and class-A common-source output stage,
       Miller compensated.
     - ``loop``: ``gain_db_mid``, ``gain_db_peak`` (``amp_gain``); ``tran``: ``sfdr_db`` at ss_cold.
   * - B3
     - The CPU time of the longest run was a guess.
     - Medium
     - The transient's tolerance is chosen from a measured table of SFDR and CPU time, and the
       record starts after the circuit has settled.
     - The tolerance table in the note on the transient's tolerance; the wall time of the whole
       sign-off run.
   * - L1
     - Bootstrap nfets with their bulk at ground see up to 3.1 V for the whole track phase at
       1.98 V.
     - High
     - Every nfet whose gate or drain sees the boosted level sits in a deep-n-well p-well that
       follows its own source. The switch schematic carries a table of each device's worst pair.
     - ``stress``: ``over_ns`` at 1.98 V, with the worst device and pair named in its log.
   * - L3
     - Held in track, the boost capacitor is never recharged, and a track request taken at the
       sampling edge moves the sampling instant.
     - Medium
     - The clock generator accepts TRK only while CLK is low, and the controller moves TRK on the
       falling edge of CLK. The gate drive droop is measured.
     - ``track`` raises TEST_TRACK, which the controller passes on as TRK, and prints
       ``gate_drive_start_v`` and ``gate_drive_end_v``; ``logic``: ``failures`` (the bench fails
       any change of TRK or READY while CLK is high).
   * - L4
     - READY after a fixed count was not tied to the measured start-up.
     - Medium
     - READY rises 16 cycles after reset is released, at least 2.7 times the worst start-up after a
       1 us supply ramp (5 cycles, 0.495 us at ff_hot, in the CI run that the README names; 6 cycles
       at the crossed corners).
     - ``startup``: ``settle_us``, ``ready_us`` and ``ready_margin_us`` (READY time less settle
       time) at every corner with the routed controller; ``logic``: ``failures``.
   * - C1
     - Nfets that share the sampling p-well while their source is pulled to ground at turn-off
       forward-bias the junction from the well to that source.
     - High
     - Only devices whose terminals stay near the input until the p-well is grounded share it.
       The boost capacitor's input switch and the gate-discharge cascode sit in p-wells of their own,
       tied to their own source.
     - ``stress``: ``forward_mv``, the largest forward bias of any bulk or well junction, held by
       the project's row ``junction_forward`` (at most 300 mV).
   * - C2
     - After a long forced track the common-mode feedback needs about twenty cycles, but READY
       returned after two.
     - Medium
     - When TEST_TRACK ends, READY stays low and the full start-up count runs again. A preset of
       the outputs is left for later, outside the specification.
     - ``logic``: ``failures`` (READY low for exactly the count after every forced track) and the
       planted logic fault that drops the re-arm.
   * - C3
     - Only the two sampling p-wells had the junction diode to the deep n-well.
     - Medium
     - Every separate p-well of the core and of the flip switches is a port with its own diode,
       sized from its area and perimeter, one level above the drawn cell.
     - ``loop`` and ``step`` see the well capacitance; ``stress``: ``forward_mv``.
   * - R1
     - The output noise was 236.6 uV at ff_hot and 197.2 uV at ss_hot against 200 uV. The hold
       amplifier's term (138 to 201 uV) was far over its budget of 110 uV.
     - High
     - The Miller and output capacitors went from 3.5 and 2 pF to 6 pF each, and the output stage is
       1.5 times wider at the same current density so that it slews the larger load. The loop is
       slower and lower in noise band, and settling keeps below 0.02 %. The track term now reads the
       sampled charge (R2). See the failure note on the hold amplifier's noise and the noise budget.
     - ``noise``: ``vn_hold_uv`` and ``vn_uv`` at every corner; the noise budget note; ``step``:
       ``settle_error_pct``; ``loop``: ``pm_deg``.
   * - R2
     - The track term read 101 uV at tt against kT/(beta Cs) of 112 uV for the bench's own beta.
     - Medium
     - The bench now integrates the islands' charge, (Cs + Cp) V_BOT - Cs V_TOP over Cs, with Cp from
       the beta it measures, and prints the closed form beside it with Cs and the temperature of the
       corner. The charge reads 99.7 uV at tt on the drawn core (the CI run of commit 221ac76), still
       10 % under the closed form, because the kit's nfet gives 12 % less than kT/C in triode (56.8
       against 64.4 uV for a 10 um switch on 1 pF, one ngspice run at tt). The row takes the larger
       of the two.
     - ``noise``: ``vn_charge_uv``, ``vn_ktc_uv``, ``vn_track_uv`` and ``cs_pf`` at every corner.
   * - R3
     - In the gap between PH1 falling and PH2 rising, both floating top plates and their islands fell
       about 0.4 V together, forward-biasing the bottom-plate nfets' drains by 300.5 mV at ff_cold.
     - Medium
     - The turn-off charge of the sampling nfet lands on a floating pair whose common-mode
       capacitance is small. The sampling nfet went from 20 to 10 um. With the core drawn, the boost
       capacitor's recharge pfet set the row instead, and the boost capacitor went from 0.81 to
       1.57 pF. See the failure note on the plate dip.
     - ``stress``: ``forward_mv`` (the project's row ``junction_forward``, at most 300 mV) at every
       corner at 1.98 V.
   * - R4
     - The first-stage common-mode loop (M5 to M8 sensing XA and XB into the folding nodes) was shown
       stable by no bench.
     - Medium
     - The sense gates are ports of ``ota``, joined to XA and XB in ``kea_hold``, and a block bench
       breaks the loop there with Middlebrook's injection on the real operating point.
     - ``ota_cm``: ``fold_cm_pm_deg`` (the project's row ``fold_cm_stability``, at least 45 degrees)
       at every corner.
   * - R5
     - The HD3 model fitted the Vth curve about 0.9 V at every corner, where the 1.62 V corners sit
       at 0.81 V.
     - Low
     - The Vth bench prints vdd/2 of its corner as ``vq``, and the model fits about it.
     - ``vth``: ``vq_v`` and ``hd3_follow_dbc`` (``switch_hd3_model``) at every corner.
   * - R6
     - The SFDR that CI reported was the solver's error, not the circuit's: 89.6 dB at reltol 1e-3
       and 125.1 dB at 1e-6 at tt.
     - High
     - Solver settings chosen per bench by convergence: ``tran`` at reltol 1e-5 with a 0.1 ns
       largest step, ``step`` at 1e-5, ``track`` and ``offset`` at 1e-4. At ss_hot, the corner that
       sets the row, the SFDR is converged to about 0.5 dB. At the other corners the solver's error
       still sets it, so their figures are lower than the circuit's and conservative. The present
       circuit converges at tt at reltol 1e-6 (114.61 dB, and 114.79 dB at 1e-7), the figure that
       the model bench compares with.
     - The convergence table in the note on transient convergence.
   * - R7
     - Every deck repeated the supply, bias, VCM, source impedances, loads and settled start, and two
       decks repeated the same keepers.
     - Low
     - One included harness holds the shared netlist part, and one keeper file serves ``noise`` and
       ``loop``. The keepers of nodes inside the drawn core follow the extracted names, and both benches
       stop if a kept gate does not read boosted.
     - Every bench of ``signoff/kea_hold.toml``.
   * - R8
     - Noise missed inside the specified range: ``make corners`` read 212.8 uV at ff, 1.62 V, 105 C
       and 211.5 uV at fs, 1.62 V, 105 C, and P1 put fs with low passives there at 217 to 228 uV,
       against 200. The sign-off corners kept 4 uV at ff_hot.
     - High
     - Mostly the bench: its 1 Gohm keepers let leakage at 105 C pull the flip switches' gates down
       in the ``.noise`` operating point, so their channel noise read up to 88 uV a side. The bench
       now keeps those nodes through 100 kohm, servos the output common mode to VCM and fails a run
       whose kept gates or common mode move. The input pair went from 190/0.5 to 171/0.35 um, which
       raises beta from 0.646 to 0.726 at ff_hot at more gm1. Worst noise 178.8 uV (ff_hot) over
       the five sign-off corners (CI run of b5e965c) and over all 35 points of ``make corners``.
     - ``noise``: ``vn_uv`` at every corner, with ``flip_gate_drift_mv`` and ``hold_out_cm_v``;
       ``make corners BENCHES="noise step headroom"`` (the corner sweep note).
   * - R9
     - At ss_cold the held HD3 is the hold amplifier's large-signal tail at the read instant: SFDR
       95.6 dB at reltol 1e-5 and 95.8 dB at 1e-6, against an aim of 100 dB at every sign-off
       corner. The output keeps 11 % of the previous sample when the next hold starts.
     - Medium
     - Not closed. The input pair at 171/0.35 um (more gm1 at less gate area) cut the 40 ns step
       error at ss_hot from 0.032 % to 0.011 %, but ss_cold reads 96.2 dB at reltol 1e-6 (commit
       273d970, ``tran`` through ``signoff sim`` with the deck at 1e-6). A longer track did not move
       it. The note on what limits the held SFDR gives the runs; the row of 66 dB keeps 30 dB.
     - ``tran``: ``sfdr_db`` at every corner; ``step``: ``residue_pct``, the previous sample's share
       of the output when the next hold starts, at every corner.
   * - R10
     - The pfet cascode bias PCAS was set by a device in triode: the PCAS diode M7 (W = 1, L = 3)
       could not carry its 10 uA within the supply, so M6 sat at Vds 60 mV against 282 mV of
       Vdsat, and the NCAS branch's cascode M9 at -35 to -231 mV of Vds - Vdsat. The folding sinks
       kept 50 to 69 mV.
     - Medium
     - PCAS comes from a replica of the pfet cascodes between two equal poly resistors with a 6 uA
       leg, so it rises with temperature as the pfet thresholds fall. NCAS comes from a Vgs
       multiplier (1.44 Vgs) at the folding sinks' density, with no cascode in its branch. The IBIAS
       mirror is three times wider so that M2 keeps its margin under PBIAS, and the folding sinks
       1.3 times wider so that the folding node has 100 mV each side. Worst 109.3 mV (ff_hot) in
       the CI run of b5e965c; ``make corners`` reads 97.8 mV at sf, 1.62 V, 0 C, which stands in
       the pending list. See the bias note.
     - ``headroom``: ``margin_mv`` (the project's row ``headroom``, at least 100 mV) at every
       corner, over 37 devices picked by role.
   * - R11
     - With TEST_TRACK held or CLK stopped low nothing recharges the boost capacitors, and at ff,
       1.62 V, 105 C the input switch's drive fell from 1.46 V to 0.64 V in 100 us. The leak was the
       recharge pfet M4 (W = 3, L = 0.15) standing at Vgs = 0 with the input across it (18 nA).
       CLK stopped high drains the flip switches the same way.
     - Medium
     - M4 is 5 um by 0.25 um, with the same recharge current in hold and about 1400 times less off
       current, drawn so in the core. The datasheet states 500 us for forced track and CLK stopped
       low and 10 ms for CLK stopped high. See the note on long track and stopped clock.
     - ``long_track``: ``track_drive_v`` after 500 us (``long_track_drive``, at least 1.11 V) and
       ``hold_change_uv`` after 10 ms (``long_hold_change``, at most 300 uV), both at 1.62 V at every
       corner.
   * - R12
     - The flip switches were simulated without the loads that the same cell carries when drawn
       (G 32 fF, CT 94 fF, P 21 fF, PWB 136 fF per switch), and the amplifier and the CMFB without
       wiring.
     - Low
     - ``flipsw`` carries the drawn cell's loads on its internal nodes, and ``kea_hold`` carries
       wiring estimated from a floorplan of the amplifier and the CMFB (10 fF on each island, 57 fF
       on each amplifier output, 88 fF across each Miller capacitor). With them the step error at
       ss_hot rose from 0.018 % to 0.032 % before the pair change (see the noise budget note).
       Since then the three blocks are drawn, and their extractions replace these estimates (see
       the notes on their layouts).
     - ``stress``, ``step`` and ``loop`` at every corner.
   * - R13
     - The HD3 model row took typed-in capacitances at every corner (Cgg 143 fF against Cboost
       1.57 pF, k = 0.083, and a gate drive of 0.917 VDD), while the model bench measured a share of
       0.048 at tt.
     - Low
     - The ``vth`` bench runs the whole circuit at its corner and reads the sampling gate's drive at
       the end of track at three input levels. Its slope gives k of Eq. 14, its value at VCM the
       drive at which R0 is taken. At tt k reads 0.0455 and the predicted HD3 -130.6 dBc
       (``signoff sim signoff/kea_hold.toml vth --corner tt`` on commit 967bd22, extracted core).
     - ``vth``: ``share_k``, ``r0_ohm`` and ``hd3_follow_dbc`` (``switch_hd3_model``) at every
       corner.
   * - R14
     - ``make typ FIN=20e6`` ran 13 minutes, folded the tone to 78 kHz and printed every row met;
       ``make typ FIN=abc`` ended in an ngspice error with its cause only in a run log.
     - Low
     - The Makefile refuses a FIN that is not a number in (0, 5 MHz) with one line before anything
       is built, and prints the odd bin that it snaps to. ``tran`` prints the input frequency that it
       ran as ``fin_hz``.
     - ``python/tests/test_input_bin.py``; ``tran``: ``fin_hz`` at every corner.
   * - R15
     - The CLK limits, start-up and ``junction_forward`` figures assumed a clock started promptly, a
       1 us supply ramp and steady operation.
     - Low
     - The datasheet states each condition.
     - ``startup``: ``settle_us``; ``stress``: ``forward_mv``. No bench runs a late clock or a fast
       ramp.

Review of the changed blocks
----------------------------

The new cascode references of ``bias`` and the longer recharge pfet of ``bootsw`` were each read by
a reviewer who had no part in them and was given only the specification and the changed part. Each
reviewer ran small ngspice decks of its own on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Answer
     - Covered by
   * - RB1
     - At fs, 1.62 V, 105 C the bias cascode M12 keeps 71 to 78 mV (57 mV at the worst of 40
       mismatch samples), because PCAS follows the pfet only while M12's drain follows the nfet.
     - Medium
     - No change to the references. fs is not a sign-off corner; the whole-box run records it.
       A PCAS term that follows NBIAS is the fix if the crossings must keep 100 mV.
     - ``headroom`` in ``make corners``.
   * - RB2
     - The resistor corner moves independently of the transistors. At ss with low resistors, 0 C,
       the mirrors M11 and M15 keep 99 to 100 mV.
     - Low
     - No change; the bias note says so and the crossings are in the corner sweep.
     - ``headroom`` in ``make corners``.
   * - RB3
     - M8, which feeds NCAS, keeps 69 mV at fs with high resistors, 1.62 V, 105 C, and NCAS has a
       mismatch sigma of 10 mV.
     - Low
     - None needed: M8 stays saturated at 3 sigma, and NCAS is common to both halves.
     - ``headroom`` in ``make corners``.
   * - RS1
     - After the change the drive still decays, through the gate pull-down M12's off current
       (0.7 nA at ff, 105 C): 1.09 V after 1 ms at 1.62 V, so the track HD3 row fails after about
       1.6 ms. The proposal gave no limit.
     - Medium
     - The datasheet states 500 us for forced track and CLK stopped low, and the row is judged at
       that limit. A longer M12 is left for its own review, because it sets the gate's fall at the
       sampling edge.
     - ``long_track``: ``track_drive_v`` at 500 us.
   * - RS2
     - The proposal named M7 as the remaining leak; it carries displacement current, and the leak
       left is M11 and M12.
     - Low
     - The note on long track and stopped clock names M11 and M12.
     - The same note.
   * - RS3
     - The off currents of the proposal did not reproduce outside signoff (47.5 pA against 5.7 pA
       for 5/0.25 um at ff, 105 C, a cut of 1430 times, not four orders).
     - Low
     - The note gives both figures. No design change.
     - The same note.
