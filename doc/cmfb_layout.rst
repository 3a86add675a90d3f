CMFB layout
===========

The switched-capacitor common-mode feedback (``cmfb``) is drawn by ``layout/cmfb.tcl``, a Magic
script in the manner of the core's: the kit's device generators, hand-placed risers and metal3
tracks, and mirror symmetry about one vertical axis. ``make cmfb`` writes ``build/layout/cmfb.gds``
and ``make cmfb-plot`` redraws the picture below. The block is 62.04 um by 30.80 um, 1910.8 um2 as
signoff measures it.

.. image:: cmfb.png

Floorplan
---------

The four 12.25 um MIM squares sit in one row at the top, in the order C3, C1, C2, C4, so that the
sense capacitors C1 and C2 face each other across the axis and each refresh capacitor is outside its
own half's sense capacitor. The switches sit in one row below the capacitors. From the axis outwards
each half holds M7 and M3 (the refresh plate's switches), the nfets M5 and M1 of the transmission
gates, and then the pfets M6 and M2 in one n-well on VDD. Every nfet has its own guard ring tied to
VSS, and every pfet's ring is tied to VDD.

The tracks are metal3 at a 1 um pitch. The clocks (PH1, PH1B, PH2, PH2B) run below the switches, and
VSS, VDD, VCMB, VCM, the refresh plate R, CMC, the lower plate A and the output OUT run above them
in that order. Source and drain risers go up and gate risers go down, because the generator is asked
for its gate contacts at the bottom. C1's metal3 plate reaches the OUT track directly, the upper
plates come down on metal4 to a via3 on the R and CMC tracks, and C3's lower plate comes down on
metal4 from the generator's via3 strip at the capacitor's outer edge.

The clocks have a side of their own because in the first drawing the gate risers ran beside the
refresh plate's risers, which moved the CMFB's common-mode error by 1.6 mV. The note on the clock
wiring beside the CMFB's refresh plates gives the figures.

Matching
--------

Both halves are drawn by the same code, the P half mirrored, so every P net has the same wiring as
its N twin. The extraction shows it to the last digit: CMC couples 14.759 fF to each output and
1.936 fF to each refresh plate, and AP and AN each carry 29.13 fF of wiring. The sense capacitors
share the axis, so CMC is one short track between two equal metal4 drops. A differential output then
moves CMC only through the devices' own nonlinearity, which the block bench reads as 0.041 mV
between 0 and +-0.6 V differential at tt (figure ``cmfb_cm.cm_level_mv``), equal for both signs.

The MIM squares have no dummies. Only a mismatch of C1 against C2 turns a differential output into a
movement of CMC, and the two see mirrored neighbours across the axis. C3 and C4 meet the outputs
only in track, when the output short holds them together.

Ports
-----

Every port is a label on a metal3 pad at one end of its track, in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Track
     - End
   * - VDD, VSS, VCM, VCMB, CMC
     - above the switches
     - left
   * - PH1, PH1B, PH2, PH2B
     - below the switches
     - left
   * - OUTP
     - OUT, P half
     - left
   * - OUTN
     - OUT, N half
     - right

Checks
------

``signoff run signoff/cmfb.toml`` ends ``SIGNOFF PASS``: DRC clean in the kit's KLayout deck and in
Magic's full rules, LVS matched against ``build/netlist/cmfb.spice``, and the block's row met at tt,
ss_hot and ff_cold on the extracted netlist. Every device is drawn at the schematic's size, one
finger each.

The row ``cmfb_cm_error`` is read by ``benches/cmfb_cm.sp``. Ideal sources drive the references and
the phases (0.2 ns edges, 2 ns apart), and the outputs sit at VCM in track and move within 5 ns to
VCM +- 0.3 V in hold. CMC drives two pfets of the size of the output stage's M17 and M18, as in the
amplifier. After 40 cycles from CMC = VCMB the bench reads CMC against VCMB at the end of hold, for
0 and +-0.6 V differential. In the closed loop this error sits directly in the output common mode,
and its limit of 5 mV is half the 10 mV window of the ``startup`` row. The change over the last
cycle is at most 0.4 uV, so the record has settled.

.. list-table:: ``cmfb_cm.cm_error_mv``, worst of the three levels (signed values at 0 V)
   :header-rows: 1

   * - Corner
     - Extracted
     - Schematic
   * - tt
     - 0.381 mV (-0.381)
     - 0.175 mV (-0.175)
   * - ss_hot
     - 0.354 mV (-0.354)
     - 0.237 mV (-0.237)
   * - ff_cold
     - 0.376 mV (-0.376)
     - 0.093 mV (-0.093)

The extracted figures come from ``signoff run signoff/cmfb.toml`` at commit 01b2b82, and the
schematic ones from ``signoff sim signoff/cmfb.toml cmfb_cm --corner CORNER --schematic`` on the
same files. The bench sets VCMB to VCM - 0.25 V, within 60 mV of what the bias block gives on its
schematic (0.645, 0.563 and 0.796 V at tt, ss_hot and ff_cold, read from an operating point).

What the extraction moved
-------------------------

The extracted block (``signoff extract signoff/cmfb.toml cmfb`` at commit 01b2b82) holds the same 16
devices as the schematic (12 fets, 4 MIM capacitors), and 87 wiring capacitors, 149.6 fF in all.
Magic adds 14.8 fF across each sense capacitor and 15.3 fF across each refresh capacitor, its
plate-to-plate fringe. The estimates that the whole circuit carried before are set against the
extraction below. Each extracted figure is the total of the node's wiring capacitance to every other
net.

.. list-table::
   :header-rows: 1

   * - Node
     - Estimate (removed)
     - Extracted, to VSS
     - Extracted, all wiring
   * - AP, AN
     - 6 fF
     - 6.65 fF
     - 29.13 fF (15.33 fF of it across C3 or C4)
   * - RP, RN
     - 3 fF
     - 3.20 fF
     - 23.37 fF
   * - OUTP, OUTN (sense plates)
     - 4 fF of 25 fF
     - 4.66 fF
     - 24.66 fF (14.76 fF of it across C1 or C2)
   * - CMC (inside the block)
     - none, 10 fF of route kept
     - 3.62 fF
     - 39.19 fF (29.52 fF of it across C1 and C2)

The whole circuit now simulates the block from its extraction (``signoff/kea_hold.toml``). We ran
each bench at tt, one at a time, on commit 8b53916 (the CMFB from its schematic) and on commit
ef42c58 (extracted), with ``signoff sim signoff/kea_hold.toml BENCH --corner tt``. Every other block
but the core is still simulated from its schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - CMFB from its schematic
     - CMFB extracted
   * - ``loop``
     - ``pm_deg`` (row ``loop_stability``)
     - 75.225 deg
     - 75.166 deg
   * - ``loop``
     - ``cm_pm_deg`` (row ``cm_stability``)
     - 107.38 deg
     - 107.51 deg
   * - ``loop``
     - ``cm_fu_mhz``, ``cm_low_gain_db``
     - 5.433 MHz, 20.898 dB
     - 5.563 MHz, 21.181 dB
   * - ``loop``
     - ``fu_mhz``, ``gain_db_peak`` (row ``amp_gain``)
     - 52.827 MHz, 98.769 dB
     - 52.797 MHz, 98.769 dB
   * - ``step``
     - ``settle_error_pct`` (row ``settling``)
     - 0.001283 %
     - 0.0013 %
   * - ``step``
     - ``clk_to_ph2_ns``
     - 2.0464 ns
     - 2.0559 ns
   * - ``noise``
     - ``vn_uv`` (row ``noise``), ``vn_hold_uv``
     - 147.45 uV, 103.72 uV
     - 147.40 uV, 103.65 uV
   * - ``headroom``
     - ``margin_mv`` (row ``headroom``)
     - 151.8 mV
     - 151.8 mV
   * - ``startup``
     - ``settle_us`` (row ``startup``), ``ready_margin_us``
     - 0.395 us, 1.5058 us
     - 0.395 us, 1.5058 us
   * - ``offset``
     - ``offset_mv``, sigma of 30 samples (row ``offset_sigma``)
     - 1.6307 mV
     - 1.6307 mV

Every row read here stays met at tt. The CMFB's sense capacitors grow by Magic's fringe while the
output stage's gates on CMC do not, so the common-mode loop gains 0.28 dB and crosses 2.4 % higher.
PH2 now drives the block's drawn wiring as well, which delays it by 10 ps.

The output common mode at the end of hold moves with the drawing. A run of the harness for 3.1 us
with the inputs at VCM and the loop closed, read at the end of holds 20 to 30 (a diagnostic deck,
not a bench of the project, run by ``signoff sim`` at tt on the two commits), settles at -1.41 mV
from VCM with the CMFB's schematic and at -2.05 mV with its extraction. CMC sits 2.43 mV below VCMB
in both, where the output stage needs it. The last ten cycles of ``startup`` read 0.4 to 1.8 mV
(magnitude) before and 1.9 to 2.3 mV after, inside its 10 mV window.

The extracted CMFB adds its 87 wiring capacitors to every bench of the whole circuit and removes
four estimates. The netlist of ``loop`` goes from 216 to 303 capacitors with the same 223 subcircuit
instances. We timed ``loop`` at tt with ``/usr/bin/time`` in four runs of the decks that ``signoff
sim`` wrote, one at a time on a machine with a load of 17 to 22: 185.4 and 190.3 s of user time
before, 175.9 and 190.6 s after (and 157.3 and 181.4 s for the two ``signoff sim`` runs themselves).
The change is within the spread of the machine.

Not done
--------

- This note's whole-circuit figures are at tt. ``signoff run`` on ``signoff/kea_hold.toml`` with
  the whole hold stage drawn ran in the recorded CI run of 885af64 (see the README), and
  ``noise``, ``step`` and ``headroom`` over the whole box in the corner sweep; ``startup`` and
  ``loop`` over the box and ``make mc`` were not run with the drawn CMFB.
- The capacitors have no dummies, and the block was not simulated with mismatch.
- The routes between the CMFB and the amplifier and the outputs stay estimates
  (``cwcmc`` and ``cwoutp``, ``cwoutn``), because nothing draws them yet.
