Hold amplifier layout
=====================

The hold amplifier ``ota`` is drawn by ``layout/ota.tcl`` in the manner of the core: the kit's
device generators place every unit with its own guard ring, and each source, drain, gate and ring
rises on metal2 to a metal3 track of its net. ``make ota`` writes ``build/layout/ota.gds`` and
``make ota-plot`` this picture (KLayout, ``layout/plot_core.py``):

.. image:: ota.png

The block is 236.0 um by 138.1 um (32697 um2 as signoff measures it), mirror-symmetric about one
vertical axis with the P half on the left. Its ports are labelled on metal3 at the outer ends of
their tracks, the N nets on the right.

Floorplan
---------

Three rows of devices and one row of capacitors are stacked, each device row with its own bundle
of metal3 tracks above it (1 um pitch):

- Sinks (bottom, nfets in the substrate): the reset switch M19 on the axis, then outwards the fold
  cascodes M9, M10, the fold sinks M3, M4, the sense devices M5 to M8 and the output drivers M15,
  M16 at the ends.
- Pair (pfets): the input pair M1, M2 with a dummy at each end, in one n-well on TAIL, and the two
  halves of the tail M0 (24 fingers each) in n-wells on VDD.
- Loads (pfets, one n-well on VDD): the cascodes M13, M14, the current sources M11, M12 and the
  output sources M17, M18, with the nulling resistors R1, R2 outside the well at the ends.
- Capacitors: the Miller capacitors C1, C2 next to the axis and the output capacitors C3, C4
  outside them. Each plate comes down on metal4 to its track in the loads bundle.

Metal4 links join the tracks of FA, FB (sinks to pair), XA, XB, OUTP, OUTN and VSS (sinks to
loads), VDD and PBIAS (pair to loads). They cross the pair's row over the tail halves, clear of
the input pair. The tracks are ordered so that the inputs and the fold nodes sit nearest their
devices, and a quiet net lies between the nets of the two halves that swing and between a bundle
and the row above it. The first drawing did not do this and lost 9 dB of loop gain (see the failure
note "Layout coupling took 9 dB off the amplifier's loop gain"). A substrate ring on VSS surrounds
the block and meets the VSS tracks of the sinks and the loads.

Matching
--------

Every matched pair is split into units and interdigitated across the axis. The N half is the P
half's mirror with the nets exchanged, so both halves see the same wiring. Where each device has a
multiple of four units, a pattern from the axis outwards such as ABBA makes the pair
common-centroid whatever the gap at the axis.

.. list-table::
   :header-rows: 1

   * - Devices
     - Unit (W x fingers, L)
     - Units a side
     - P half from the axis
     - Centroid
   * - M1, M2
     - 10.69 x 2, 0.35
     - 8 and a dummy
     - ABBAABBA, dummy
     - common
   * - M9, M10
     - 7.5 x 1, 0.5
     - 4
     - ABBA
     - common
   * - M3, M4
     - 6.76 x 1, 2
     - 6
     - ABBAAB
     - 1.4 um apart
   * - M5 to M8
     - 4 x 1, 2
     - 12
     - 5786 5786 5786
     - FA's and FB's devices common
   * - M13, M14
     - 10 x 3, 0.5
     - 4
     - ABBA
     - common
   * - M11, M12
     - 6.25 x 3, 1
     - 4
     - ABBA
     - common
   * - M17, M18
     - 18.2 x 1, 0.5
     - 9
     - ABABABABA
     - 12 um apart

The sinks keep their six 6.76 um fingers, which the bias block's one-finger replica needs, and the
output sources their nine fingers, so neither has a multiple of four units. The sense devices'
pattern puts M5 and M6 (on FA) and M7 and M8 (on FB) on one centroid. The pair's dummies have
gate, source, drain and well on TAIL, so LVS drops them. The output drivers M15, M16 and the tail
halves are single devices mirrored about the axis.

Every device has its schematic size. The units are finger splits of the same total width, which
LVS merges. The pair's finger is 10.69 um on the 5 nm grid (10.6875 um in the schematic). R1 and
R2 come from the kit's ``res_high_po_0p35`` generator drawn at W = 2 um, which extracts as the
schematic's ``res_high_po``.

Checks
------

``signoff run signoff/ota.toml`` ends ``SIGNOFF PASS``: DRC clean in the kit's KLayout deck and
Magic's full rules, LVS matched, and the block row met on the extracted amplifier. The row is the
amplifier's low-frequency gain in flip-around feedback (1 pF MIM from each output to the opposite
input, 1 pF load, beta 0.72 read at 1 MHz), the worst of 0 and +-0.6 V differential output, with
the whole circuit's ``amp_gain`` limit of 70 dB. The bench ``ota_gain`` biases the amplifier from
sources at the bias block's operating point at each corner (an ``.op`` of the bias schematic with
10 uA into IBIAS, set in the configuration's corners), because signoff does not judge a row on a
bench that holds an undrawn block.

.. list-table::
   :header-rows: 1

   * - Corner
     - ota_gain (dB)
   * - tt
     - 101.01
   * - ss_hot
     - 93.84
   * - ff_cold
     - 102.98

These are from ``signoff run signoff/ota.toml`` at commit a2c5d2e, extracted layout. The
schematic reads 101.00 dB at tt in the same bench (``signoff sim signoff/ota.toml ota_gain --corner
tt --schematic``), with beta 0.748 against 0.723 extracted.

What the extraction moved
-------------------------

The extracted amplifier has 219 device instances against 26 in the schematic: one for each of the
213 fingers (the four dummy fingers included), two resistors and four capacitors, and 155 wiring
capacitors. Magic's total wiring capacitance is 2.78 pF, most of it inside the MIMs. The table
compares the extracted wiring of the nodes that the removed estimates covered (sum of Magic's
couplings to every other net, in fF).

.. list-table::
   :header-rows: 1

   * - Node
     - Estimate removed
     - Extracted
   * - INP, INN (each island)
     - 4 (the gate strap, of 10)
     - 31.0, 32.4
   * - FA, FB
     - 6
     - 115.7, 126.8
   * - XA, XB
     - 12
     - 101.0, 105.0
   * - TAIL
     - 10
     - 264.9
   * - across C1, C2
     - 88
     - 260
   * - OUTP, OUTN besides that
     - 57
     - 425, 419 (260 of it across C3, C4)
   * - ZA, ZB besides that
     - 3
     - 12

Magic's extra capacitance between a MIM's plates grows with the area (about 0.087 fF/um2, 260 fF
on a 54.77 um square), not with the perimeter as the estimate took it, so each Miller and output
capacitor is 4 % larger than drawn. The fold nodes, XA and the tail carry long tracks because
every interdigitated pair spans the whole row. The capacitor sizes were left as drawn: at tt every
row keeps its margin, and the larger capacitors lower the noise band.

The whole circuit at tt, from ``signoff sim signoff/kea_hold.toml BENCH --corner tt``, before on
commit 3806734 (amplifier from its schematic with its estimated wire loads) and after on commit
f4e2484 (amplifier extracted). Every other block is as it was (the core extracted, the rest
schematic with estimated loads).

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - ``loop`` phase margin, worst level (deg)
     - 75.23
     - 73.17
   * - ``loop`` unity-gain frequency at VCM (MHz)
     - 52.83
     - 49.97
   * - ``loop`` common-mode margin (deg)
     - 107.38
     - 105.89
   * - ``loop`` ``gain_db_peak`` (dB)
     - 98.77
     - 97.50
   * - ``loop`` flip switch resistance at VCM (ohm)
     - 114.4
     - 113.5
   * - ``step`` settling error at CLK + 40 ns (%)
     - 0.001283
     - 0.002217
   * - ``noise`` (uV rms)
     - 147.45
     - 148.96
   * - ``noise`` beta
     - 0.7419
     - 0.7181
   * - ``noise`` hold term (uV)
     - 103.72
     - 104.12
   * - ``headroom`` (mV), devices judged
     - 151.8, 37
     - 152.5, 226
   * - ``ota_cm`` fold common-mode margin (deg)
     - 110.50
     - 110.53
   * - ``offset`` sigma of 30 samples (mV)
     - 1.631
     - 1.950

Beta falls by 0.024 because each island gains about 40 fF in differential mode: the gate wiring and
risers of 16 fingers (14.8 fF to TAIL, 9.9 fF to the own fold node) and 4.3 fF between the two
inputs. The noise's track term rises with 1/beta. Settling is slower with the larger capacitors and
the lower unity-gain frequency, and still 0.0022 % against the specification's 0.05 %. The worst
headroom device is still the bias block's M14.

The offset sigma reads 1.950 mV against the specification's 2 mV. Its 30 samples are new draws:
every finger is now an instance with its own draw, scaled by its own area, so the same seeds fall on
other devices. The kit scales each draw by 1/sqrt(W L) of the instance, so the split leaves the
expected sigma as it was, and a sigma from 30 samples has a standard error of about 13 %, so 1.631
and 1.950 mV agree within it. The lower beta adds 3 %. The margin left is thin, and every change to
the list of devices (the other blocks drawn, a finger moved) draws again.

Every bench now simulates 213 amplifier fingers where it had 20 devices: ``loop`` holds 404 fets
instead of 211. One-thread CPU time (user, ``/usr/bin/time``) at tt grew as follows, on a machine
shared with other runs:

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (s)
     - After (s)
   * - ``loop``
     - 134.1
     - 465.5
   * - ``step``
     - 119.7
     - 322.1
   * - ``noise``
     - 60.4
     - 130.8
   * - ``headroom``
     - 27.1
     - 80.7
   * - ``ota_cm``
     - 1.9
     - 13.4
   * - ``offset`` (30 samples)
     - 1098.8
     - 2989.1

The time goes into the fingers, not the wiring. The ``step`` deck of the run after, rerun by hand
with the amplifier's 155 wiring capacitors deleted (ngspice with the run's own init file), took
314 s. It read a settling error of 0.00113 %, so the wiring, mostly the MIMs' plate capacitance,
doubles that error at tt.

Joined fingers in the whole circuit
-----------------------------------

The whole-circuit benches therefore take the amplifier's own flat extraction instead of signoff's:
``layout/extract_flat.tcl`` extracts the drawn amplifier flat with Magic (capacitance only, every
coupling kept), and ``python/merge_fingers.py`` joins the fingers that share gate, bulk, length,
width and both diffusion nets into one device of the summed width with that many fingers, summing
their junction areas. The 213 fingers become 21 devices (the schematic's 20 and the dummies), and
every wiring capacitor is kept. The script labels the internal nets (TAIL, FA, FB, TA, TB, ZA, ZB),
so the extraction keeps the schematic's names that the benches probe. The kit draws each device's
mismatch with a spread of 1/sqrt(W L) of the instance, so a joined device has the spread of the
mean of its fingers. The configuration of the amplifier alone still judges signoff's own
extraction, finger by finger.

With the core, the flip switches and the CMFB extracted as well, the whole circuit at tt reads
(``signoff sim signoff/kea_hold.toml BENCH --corner tt`` on the commit that merged the three
blocks, run beside other work):

.. list-table::
   :header-rows: 1

   * - Figure
     - Joined amplifier
     - CPU (s)
   * - ``loop`` phase margin, worst level (deg)
     - 73.62
     - 216
   * - ``loop`` unity-gain frequency at VCM (MHz)
     - 50.15
     -
   * - ``loop`` common-mode margin (deg)
     - 105.59
     -
   * - ``loop`` ``gain_db_peak`` (dB)
     - 97.50
     -
   * - ``loop`` flip switch resistance (ohm)
     - 95.9
     -
   * - ``step`` settling error at CLK + 40 ns (%)
     - 0.00217
     - 172
   * - ``noise`` (uV rms), beta
     - 149.19, 0.718
     - 87
   * - ``headroom`` (mV), devices judged
     - 152.4, 37
     - 46

The margins, the gain, beta and the settling agree with the per-finger extraction above to within
0.5 degree, 0.01 dB and 2 %. The flip switch's resistance is the drawn flip switches' (see the note
on their layout).

Not done
--------

- Every bench at every sign-off corner ran with the drawn hold stage in the recorded CI run of
  885af64, and ``noise``, ``step`` and ``headroom`` over the whole box (see the README and the
  corner sweep). ``make mc`` was not run with it, and ``loop``, ``ota_cm`` and ``startup`` were not
  run over the box.
- No planted fault aims at the amplifier's layout.
- The capacitors were not resized for Magic's plate capacitance. Sides of 54.02 um for C1, C2 and
  53.63 um for C3, C4 would bring them back to what the schematic simulated with its estimates
  (6.13 pF with the 88 fF across each Miller capacitor, 6.04 pF for each output capacitor).
- The ``ota_cm`` bench keeps its own wire loads on the outputs, taken from the estimates of the
  whole circuit before the amplifier was drawn.
