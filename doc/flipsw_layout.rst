Flip switch layout
==================

``flipsw`` holds the two bootstrapped flip-around switches, which join each top plate to its output
in hold, and the output short, which joins OUTP to OUTN in track. Each flip switch is a ``bootsw``,
the same cell as the input switches, with its input on the output (the low-impedance side in hold),
PH2 and PH2B as its gate phases and PH1 grounding its p-wells. ``layout/flipsw.tcl`` draws the block
in Magic with the kit's device generators and hand-placed wiring on metal3 tracks, in the manner of
the core. The procedures that draw one ``bootsw`` (device rows, p-wells, deep n-well, guard ring,
boost capacitor, tracks and ports) are in ``layout/bootsw.tcl``, which both scripts source, so the
flip switches are drawn exactly as the input switches are. ``make flipsw`` writes
``build/layout/flipsw.gds`` and ``make flipsw-plot`` redraws ``doc/flipsw.png``. Magic runs in
``build/layout/flipsw/``, because each script clears its own working folder of cells, and the GDS
is copied up.

.. image:: flipsw.png

Floorplan
---------

The block is mirror-symmetric about one vertical axis, with switch P on the left and switch N on
the right:

- One deep n-well on VDD holds the six isolated p-wells (PWD, PWB and PW of each switch, from the
  axis outwards), filled with n-well and ringed by it, as in the core. The p-wells are the core's
  in size, so the kit's pw2dn diodes one level up use the same ``bootsw_wells``.
- Beyond the deep n-well on each side sit the substrate nfets (M3, M5, M12), M8 in its own n-well,
  and M4 and M7 in one n-well on CT. A p+ guard ring on VSS surrounds the device row.
- Fourteen metal3 tracks run above the row (VSS, VDD, PH2, PH2B, PH1, PH1B, OUT, G, PW, PWD, P, PWB,
  CT, TOP). Every device reaches its tracks on metal2 risers.
- Each boost capacitor C1 (28 um square) sits above the tracks, flush with the guard ring's outer
  edge. Its top plate comes down on metal4 to CT, and its lower plate drops to PWB in the gap
  between M8 and M4.
- The output short sits on the axis between the two C1, above the tracks: its pfet (W = 4 um,
  L = 0.35 um) in its own n-well nearest the tracks, its nfet (W = 8 um, L = 0.15 um) above it. Each
  drops to OUTP, OUTN, PH1, PH1B, VDD and VSS on metal2 lanes either side of the axis, and each
  guard ring is tied on its top row.

Every port is labelled on metal3 at the outer end of its track.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - VDD, VSS
     - supply, deep n-well and guard rings
   * - TOPP, TOPN
     - sampling capacitors' top plates
   * - OUTP, OUTN
     - amplifier outputs
   * - PH2, PH2B
     - flip switches' gate phases
   * - PH1, PH1B
     - p-well grounding and the output short
   * - PWP, PWN, PWBP, PWBN, PWDP, PWDN
     - isolated p-wells, for their diodes one level up

Matching
--------

The two switches carry the differential signal, so every difference between them reads as offset or
distortion in the held output. Both are drawn by the same procedure and mirrored, and the
extraction gives each net of switch P the same capacitance as its twin on N to within 0.1 fF
(30.6 fF on G, 92.6 fF on CT, 19.9 fF on P, 132.4 fF on PWB, 31.7 fF on OUT, 5.5 fF on TOP).

The schematic's output short has each device twice, once in each direction, so that both outputs
see the same diffusion and charge. Mirrored wiring cannot bring both OUTP and OUTN across the axis
to two such devices without the two crossings meeting, so each pair is drawn as one finger centred
on the axis, OUTP on its left strip and OUTN on its right: the nfet pair M1 and M2 (4 um each) as one 8 um finger, the pfet pair M3 and
M4 (2 um each) as one 4 um finger. LVS merges the schematic's parallel devices, and both outputs
see one drain strip and half the gate overlap of each.

Size and checks
---------------

The block is 86.6 um by 57.8 um (``flipsw.area_um2`` = 5028 um2, against 6780 um2 for the core).
``signoff run signoff/flipsw.toml`` ends ``SIGNOFF PASS`` on commit d5c37f0: DRC clean in the kit's
KLayout deck and in Magic's full rules, matched by LVS, and its one row met at all three corners.

All device sizes are the schematic's. The extracted block holds 32 devices: 28 transistors and two
MIM capacitors in the flip switches (M1's two fingers extract as two devices) and two in the
output short, plus 154 wiring capacitors. The schematic level holds 32 devices too (30 transistors
with M1 as one two-finger device, and two capacitors), plus the eight estimated wire loads that the
drawing replaces.

Block row
---------

``flip_ohm`` is the on-resistance of either flip switch in hold, read by ``benches/flip_ron.sp`` on
the extracted block with ideal sources: the outputs at VCM and VCM +/- 0.3 V, each top plate 10 mV
above its output, the clocks through 50 ohm, the p-well diodes attached, 35 ns into the third hold.
Its limit of 300 ohm is the budget of the design review's finding O1, which keeps the switch's pole
with the top plate's capacitance at least three times above the hold loop's crossover, so that
``loop_stability`` keeps its 60 degrees.

.. list-table::
   :header-rows: 1

   * - Corner
     - flip_ohm
     - Lowest gate drive
   * - tt
     - 83.2 ohm
     - 1.637 V
   * - ss_hot (ss, 1.62 V, 105 C)
     - 125.2 ohm
     - 1.478 V
   * - ff_cold (ff, 1.98 V, 0 C)
     - 54.9 ohm
     - 1.788 V

These are from ``signoff sim signoff/flipsw.toml flip_ron --corner C`` on commit ea9b542, extracted
layout. The loop bench's own ``flip_ohm`` reads higher (96.6 ohm at tt) because it takes the switch
current as the current into Cs alone, at 100 MHz.

In the whole circuit
--------------------

With the block in ``signoff/kea_hold.toml`` as a drawn cell, every bench simulates its extraction.
The estimated loads on G, CT, P and PWB are gone from ``spice/flipsw.spice``, the six p-well
diodes moved to ``kea_hold_open`` beside the core's, and the keepers and ``long_track`` probe the
extracted nets (``xdut.xopen.xflip.xflp_g``). The loop and noise benches' kept flip gates read
boosted (2.546 V at tt with the outputs at VCM, against 2.519 V before).

Each bench ran once at tt with ``signoff sim signoff/kea_hold.toml BENCH --corner tt -j 1``
(``stress`` with ``--at vdd=1.98``), one at a time under ``nice``. Before is the schematic block
with its estimated loads (commit 3806734), after is the extracted block (commit 57612e1, whose
circuit and benches are those of d5c37f0).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - loop: phase margin
     - 75.23 deg
     - 75.81 deg
   * - loop: unity-gain frequency
     - 52.83 MHz
     - 53.09 MHz
   * - loop: flip switch resistance
     - 114.4 ohm
     - 96.6 ohm
   * - loop: amplifier gain, worst held level
     - 98.77 dB
     - 98.77 dB
   * - loop: common-mode phase margin
     - 107.38 deg
     - 107.54 deg
   * - step: error at CLK + 40 ns
     - 0.001283 %
     - 0.001383 %
   * - step: residue of the previous sample
     - 0.0683 %
     - 0.0469 %
   * - noise: total
     - 147.45 uV
     - 147.66 uV
   * - noise: hold term
     - 103.72 uV
     - 104.01 uV
   * - headroom: smallest margin
     - 151.8 mV
     - 151.8 mV
   * - stress (1.98 V): longest overstress
     - 0.139 ns
     - 0.1449 ns
   * - stress (1.98 V): largest forward bias
     - 245.7 mV
     - 246.8 mV
   * - stress (1.98 V): flip switches' largest forward bias
     - 132.4 mV
     - 239.9 mV
   * - offset: sigma of 30 samples
     - 1.631 mV
     - 1.436 mV
   * - long_track (1.62 V): flip gate drive at the start of the stopped hold
     - 1.431 V
     - 1.479 V
   * - long_track (1.62 V): held output's change over 10 ms
     - 19.9 uV
     - 26.5 uV

The one figure that moved much is the forward bias of the flip switches' recharge pfet M4 (its drain
on VDD, its n-well on CT). The estimate had put 94 fF from CT to VSS; the extraction puts 69 fF of
it from CT to PWB, beside C1, and only 11 fF to VSS. When PWB is grounded at the start of the
switch's off phase, CT now falls with it by the whole input level, as in the core's switches, and
dips further below VDD until M4 has recharged it. The flip switches now read 240 mV at tt and
275.4 mV at ff_cold (``--corner ff_cold --at vdd=1.98``), against the core's 278.1 mV in the same
run and the row's 300 mV. Both overstress figures are the core's; the flip switches' worst pair is
M4's gate to its n-well, 2.371 V for 0.134 ns at tt.

The offset moved within the spread of a 30-sample sigma (about 13 %): the extracted netlist
renumbers the devices and splits M1 into fingers, so every sample draws its mismatch anew.

The extraction adds 154 wiring capacitors and no circuit equation (1262 in the loop deck before
and after), and it does not slow the benches down. ``/usr/bin/time`` of ``signoff sim ... loop``
read 149.7 s of user time before and 187.1 s after when run one after the other, and 170.1 s
against 194.6 s when run side by side, but the machine's load average was 12 to 15 on 8 cores
throughout. The two decks of those runs, rerun side by side with ngspice's ``rusage cputime``
after each analysis, took 176.0 s before and 176.4 s after: 146.1 s against 137.5 s in the three
transients, 30 s against 39 s in the twelve ``.ac`` runs and their operating points. We take the
loop bench's cost as unchanged to within the spread of the machine.

What was not done
-----------------

- This note's whole-circuit figures are at tt (``long_track`` at 1.62 V, ``stress`` also at
  ff_cold). Every bench at every sign-off corner ran with the whole hold stage drawn in the
  recorded CI run of 885af64 (``junction_forward`` worst 278.7 mV at ff_cold, see the README), and
  ``noise``, ``step`` and ``headroom`` over the whole box in the corner sweep; ``stress`` over the
  box and ``make mc`` were not run with it.
- Resistance was not extracted (``parasitics = "c"``), as for the core.
- The area between the two C1 above the output short is empty. The block's outline is set by the
  boost capacitors, which must cover the gap between M8 and M4 that their lower plates drop
  through.
