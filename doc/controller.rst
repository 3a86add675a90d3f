Controller
==========

``rtl/kea_hold_ctrl.sv`` sits between the pins and ``clkgen``. It turns TEST_TRACK into the TRK
that forces track, and it raises READY once the circuit has started. It is synthesised and routed
to sky130_fd_sc_hd by the stock OpenROAD flow (``flow/run_flow.sh``), and its routed netlist of
kit cells is simulated at transistor level in the ``track`` and ``startup`` benches.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - Sampling clock, high for hold
   * - RST_N
     - in
     - Asynchronous reset, active low, released through two flops
   * - TEST_TRACK
     - in
     - Forces track while high, asynchronous, synchronised by two flops
   * - TRK
     - out, to ``clkgen``
     - Forced track
   * - READY
     - out
     - High once the start-up count has run with TRK low

We move TRK and READY on the falling edge of CLK, so that neither changes in a hold phase and
``clkgen``, which takes TRK only while CLK is low, sees it half a period early. The count advances on
each rising edge with TRK low and is cleared by reset and by TRK. READY rises after 16 cycles. The
worst start-up that ``startup`` measures after its 1 us supply ramp is 0.495 us (five cycles,
ff_hot) in the CI run that the README names and 0.595 us (six cycles) at the crossed corners, so
the count is at least 2.7 times as long, and ``ready_margin_us`` reads at least 1.41 us at the
sign-off corners. When TEST_TRACK ends, READY therefore stays low until the full count has run
again. The design holds 11 flops.

TEST_TRACK may be held for at most 500 us at a time. In forced track nothing recharges the boost
capacitors of the input switches, and their gate drive falls with leakage (see the note on long
track and stopped clock). The first hold phase after TRK falls recharges them, inside the count
that keeps READY low, so the controller needs no refresh of its own.

Verification
------------

- ``rtl/tb/kea_hold_ctrl_tb.sv`` drives the controller and the real-number model together in Icarus
  and Verilator (``rtl/run_logic.sh``). It checks TRK and READY cycle by cycle against a reference,
  that neither moves while CLK is high, that READY stays low for exactly the count after reset and
  after every forced track, and the held output of the model while READY is high. TEST_TRACK edges
  fall on, and 1 ps either side of, both clock edges. It prints ``failures``.
- ``rtl/tb/kea_hold_ctrl_reset_tb.sv`` starts from unknown inputs with the clock running and prints
  ``unknown_outputs`` after reset, in Icarus.
- The planted fault ``ctrl_ready_not_rearmed`` leaves the count uncleared by TRK, so that READY
  returns at once after a forced track. The logic bench fails on it.

Flow
----

``flow/run_flow.sh`` runs the ORFS sky130hd platform on a 60 by 60 um die with the slow
(ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners, the nearest that the kit holds to
the specification's 1.62 V, 105 C and 1.98 V, 0 C. The SDC clocks CLK at 100 ns, bounds the
asynchronous inputs at 10 ns and derates every cell and net by 5 % both ways. The script prints
``setup_slack_ns``, ``hold_slack_ns`` (the worst over both corners) and ``violations`` (routing
DRC and antenna). ``make flow`` on the sources of commit c6fb1d8 read 9.39 ns of setup slack (set by the 10 ns bound on the
asynchronous inputs) and 0.10 ns of hold slack at the fast corner, with no violation, in 141 s of
wall time.

The routed netlist holds 37 logic cells (548 transistors) and 30 well taps. ``flow/write_netlist.py``
wraps it as ``kea_hold_ctrl VDD VSS CLK RST_N TEST_TRACK TRK READY`` and copies in the kit cells it
uses. The kit's cell netlists give no junction areas, so the script adds the same estimate that the
xschem symbols use (0.29 um of diffusion beside each gate). Wire loads of the routing are not
extracted.

Cost in the whole-circuit benches
---------------------------------

The controller's 548 transistors come on top of about 210 in the analog blocks, and the kit's
device cards give them 2900 more circuit equations (4088 against 1196). They hardly add time
steps: in a run of 6.5 periods of ``tran`` at tt and reltol 1e-5 ngspice accepted 11231 time points
with the controller and 11102 without, in 41166 and 39997 Newton iterations. Each step costs five
times as much: 157 s of device evaluation against 31 s, 212 s of analysis against 45 s. The KLU
solver took less than a tenth off that, and the bypass of quiet devices (an option that changes
the solution) a third; neither makes it affordable.

``tran`` at reltol 1e-5 takes 11 to 12 minutes of one core without the controller. With it, none
of the five corners of the CI run of commit c6fb1d8 had finished after 90 minutes of wall time and
72 minutes of one core each, and signoff stopped them; that alone would put CI near two hours,
against the 30 minutes it aims at. ``track`` takes about 5 minutes of one core with it, and
``startup`` 3.9 at tt (13.5 before its time step was bounded at 0.5 ns instead of 0.1 ns, which
reads the same start-up and READY times).

In ``tran`` the controller does not act: after reset it holds TRK low through the whole record, and
its flops only take the clock. One ``tran`` run at tt with it, outside CI, on the netlists of commit
53fe9f1, whose circuit is that of the recorded CI run of 75e2765 (reltol 1e-5, the bench's deck with
the controller's pins and READY load), took 75 minutes of one core against 14.5 for the same deck
without it, run beside it, and read an SFDR of 111.45 dB against 111.67 dB and a power of 3.104 mW
against 3.099 mW. At this reltol the tt figure is not converged (it converges at 114.6 dB), so the
0.2 dB between the two is within the solver's error. ``tran`` therefore runs without it, with TRK
held low through 50 ohm as the controller holds it, and so do ``step``, ``offset``, ``stress`` and
the model's decks. It is in ``track`` and ``startup``, where it acts: it passes TEST_TRACK on while
CLK is low, and it raises READY after the start-up count.
