Noise budget
============

The specification's noise row is an estimate from ``.noise``, because ngspice has no periodic noise
analysis and its devices are silent in transient. The ``noise`` bench adds two terms in power.

- The track term is the noise of the charge that each island keeps when its bottom plate opens,
  (Cs + Cp) V_BOT - Cs V_TOP, referred to the held output over Cs. Cp is the island's other
  capacitance, from the beta that the bench measures in hold. The bench integrates it to 100 GHz
  and prints the closed form kT/(beta Cs) for both sides beside it, with the Cs and the temperature of
  the corner. The kit's nfet gives about 12 % less than kT/C in triode (a 10 um switch on 1 pF reads
  56.8 uV against 64.4 uV in one ngspice run at tt), so the charge reads below the closed form, and
  the track term takes the larger of the two.
- The hold term is the amplifier's noise at the output in hold, integrated to 10 GHz, with the loop
  closed through the flip-around capacitors.

The voltage across the capacitors in track, which the bench used to scale by 1/sqrt(beta), is
printed too. It is not the sampled quantity, and it reads about 20 % under the charge.

The table below comes from the ``noise`` bench of the ``.ci/run`` on a clean clone of commit
b5e965c, on the extracted core and the schematic netlists of the other blocks with their estimated
wire loads. All noise figures are in uV rms differential.

.. list-table::
   :header-rows: 1

   * - Corner
     - beta
     - Cs (pF)
     - Across Cs
     - Island charge
     - kT/(beta Cs)
     - Track term
     - Hold term
     - Total
   * - tt
     - 0.742
     - 1.017
     - 79.9
     - 94.5
     - 104.8
     - 104.8
     - 103.7
     - 147.5
   * - ss_cold
     - 0.761
     - 1.144
     - 72.4
     - 84.7
     - 93.1
     - 93.1
     - 92.1
     - 130.9
   * - ss_hot
     - 0.770
     - 1.144
     - 86.1
     - 100.2
     - 108.9
     - 108.9
     - 110.0
     - 154.8
   * - ff_cold
     - 0.715
     - 0.898
     - 76.6
     - 91.0
     - 108.4
     - 108.4
     - 105.4
     - 151.2
   * - ff_hot
     - 0.725
     - 0.898
     - 96.9
     - 116.6
     - 126.7
     - 126.7
     - 126.2
     - 178.8

The limit is 200 uV. ff_hot is the worst corner, 21 uV under it, because both terms are largest
there: the temperature raises kT, the lowest beta raises the track term, and the fastest devices
give the loop its widest noise band. Over the whole box (``make corners``, 35 points, the corner
sweep note) the worst is the same 178.8 uV. The 15 points at 1.62 V and 105 C read 154.6 to
178.7 uV, set by the capacitor corner far more than by the transistors: 154.6 to 156.7 uV with
high passives, 165.1 to 166.6 uV with typical ones and 178.0 to 178.7 uV with low ones. The design of commit 221ac76 read 196.1 uV at ff_hot on the bench as it then was; the
passes that brought it here are in the failure note on the hold amplifier's noise.

The hold term's operating point
-------------------------------

The bench finds the switched-capacitor circuit's floating nodes by a transient and holds them with
noiseless keepers for the small-signal runs. Until this pass it held them through 1 Gohm, and it
left the output common mode to whatever the kept CMC gave. At 105 C the leakage then pulled the
flip switches' boosted gates from 2.35 V to 1.63 V and their p-wells to 0 V (fs, 1.62 V, 105 C,
low passives), so each flip switch sat at Vgs = 0.65 V against a Vth of 0.69 V with 5.6 kohm, and its
channel noise read 88 uV a side at the output, flat from 1 kHz. The output common mode read 0.98 V
instead of 0.81 V there. The transient's own hold holds the gate within millivolts for 50 ns, so
this was the bench's error, not the circuit's. The bench now keeps the gates and boost capacitors
through 100 kohm (100 Mohm on the islands), and a noiseless servo on CMC holds the output common
mode at VCM; both checks run in the operating point after the hold's ``.noise`` and fail the run
(gate drift over 10 mV, common mode more than 20 mV from VCM), and the bench prints
``flip_gate_drift_mv`` and ``hold_out_cm_v``. The ``loop`` bench, which now also reads the
amplifier's gain, keeps the same nodes through 100 kohm after its transient and runs the same two
checks at each held level. The same design then reads:

.. list-table::
   :header-rows: 1

   * - Point (design of commit bfcb0f7)
     - Hold term, 1 Gohm keepers
     - Hold term, corrected
     - Total, corrected
   * - tt
     - 108.6
     - 107.0
     - 154.0
   * - ff_hot
     - 143.8
     - 130.2
     - 187.0
   * - ff, 1.62 V, 105 C, low passives
     - 166.8
     - 130.0
     - 186.8
   * - fs, 1.62 V, 105 C, low passives
     - 201.5
     - 128.8
     - 186.0

The first column is of commit 7a43d0e (no flip-switch loads), the others of bfcb0f7 (with them),
from ``signoff sim`` runs ``build/amp/before_box``, ``before_noise_ffhot``, ``fix_box`` and
``fix_noise``. The findings R8 and P1 (212.8 uV at ff and 242 uV at fs, 1.62 V, 105 C) were for the
largest part this error.

Wire loads of the blocks before they were drawn
-----------------------------------------------

Finding R12: the flip switches are ``bootsw`` cells like the drawn input switches, whose extraction
carries about 32 fF on G, 94 fF on CT, 21 fF on P and 136 fF on PWB per switch. ``flipsw`` puts
these on its two instances, the internal nodes by hierarchical names (``xflp.g``). ngspice's
``listing expand`` shows each load on the node of the transistors it belongs to
(``c.xdut.cwgp xdut.xflp.g 0 32f`` beside ``m.xdut.xflp.xm1 ... op xdut.xflp.g ...``), and the noise
bench's kept boosted gate of the flip switch falls from 2.626 V to 2.525 V at tt with them, as the
boost divides over the added load. The flip switches are now drawn and simulated from their
extraction, which replaces these loads (see the note on the flip switch layout).

Finding P5: the amplifier and the CMFB are estimated from a floorplan sketch: the four 6 pF MIM
capacitors (55 um squares) in a 2 x 2 block beside the output stage, the first stage in a column
between that block and the core's bottom-plate pins, the CMFB beside the outputs. Metal counts
0.1 fF/um, a MIM's met3 bottom plate 12.6 aF/um2 and 40 aF/um of edge, and Magic's plate-to-plate
fringe of a MIM 0.4 fF/um of perimeter. The estimates, each with its reason, are in the ESTIMATED
WIRE LOADS of ``spice/kea_hold.spice``: 10 fF on each island (60 um of met2 and the pair's gate
strap), 57 fF on each amplifier output (mostly the Miller capacitor's bottom plate), 25 fF on each
load-side output, 88 fF across each Miller capacitor, 12 fF on XA/XB, 6 fF on the folding nodes,
10 fF on the tail and on CMC, 3 to 6 fF on the CMFB's capacitor nodes. With both, at the design of
commit 7a43d0e, the step error at ss_hot rose from 0.0182 % to 0.0319 % and the loop margin fell by
0.5 degree at tt and ss_hot (runs ``build/amp/before_sl_*`` and ``r12_sl_*``).

The amplifier and the CMFB are drawn now, and their extractions have taken the place of these
estimates. Each island keeps 6 fF for the route from the core, and the drawn pair adds 31 to 32 fF
of wiring where the estimate gave 4 fF (see the note "Hold amplifier layout"). The load-side
outputs keep 21 fF for the route, because the CMFB's sense plates are now in its extraction (see
the note "CMFB layout"). Only the routes between blocks are still estimates.

Per-device breakdown of the hold term
-------------------------------------

From the hold ``.noise`` of the noise bench with per-generator totals (``noise ... 1``), summed per
instance and given as a share of the hold term's power; each line is one device of a matched pair
(the pair together is twice the share). The tool that reruns a bench folder this way is
``build/amp/tools/breakdown.sh`` (not committed). Its integral reads about 2 uV under the bench's
``onoise_total``. "Before" is commit bfcb0f7 on the corrected bench, "after" the adopted design (pair 171/0.35 um, commit 273d970), from
runs ``build/amp/bd_fix_*`` and ``bd_Q_*``.

.. list-table::
   :header-rows: 1

   * - Device (one of a pair)
     - ff_hot before
     - ff_hot after
     - fs 1.62 V 105 C low before
     - fs 1.62 V 105 C low after
   * - M15/M16 output nfets
     - 11.4 %
     - 12.3 %
     - 11.6 %
     - 12.6 %
   * - M3/M4 folding sinks
     - 8.1 %
     - 7.4 %
     - 8.7 %
     - 7.8 %
   * - M1/M2 input pair
     - 7.9 %
     - 7.6 %
     - 8.0 %
     - 7.7 %
   * - R1/R2 nulling resistors
     - 5.9 %
     - 6.4 %
     - 5.2 %
     - 5.7 %
   * - M5-M8 CM sense (each of four)
     - 4.1 %
     - 3.7 %
     - 3.9 %
     - 3.5 %
   * - M17/M18 output pfets
     - 3.8 %
     - 4.1 %
     - 3.8 %
     - 4.2 %
   * - M11/M12 top loads
     - 3.5 %
     - 3.3 %
     - 3.6 %
     - 3.3 %
   * - flip switch M1
     - 0.9 %
     - 1.1 %
     - 1.1 %
     - 1.3 %
   * - hold term (uV)
     - 130.2
     - 124.3
     - 128.8
     - 123.0
   * - beta
     - 0.646
     - 0.726
     - 0.646
     - 0.725

On the bench with the 1 Gohm keepers (commit 7a43d0e), the same breakdown gave the flip switch
M1 5.2 % a side at ff_hot, 12.2 % at ff, 1.62 V, 105 C and 19.1 % at fs, 1.62 V, 105 C, and
0.9 % at tt, where M15/M16 took 11.1 %, M3/M4 9.2 %, the pair 8.2 % and R1/R2 6.1 % a side.

The output stage (M15-M18, R1/R2) stays about 44 % of the hold term: with Miller feedback its
noise reaches the output through about 1/gm2 up to the output pole gm2/C_L, so it goes as
kT/C_L times the devices' noise factors and does not fall with a wider output stage. The kit's
nfet has a thermal noise factor of 2.2 to 2.7 times 4kTgm at 100 MHz for L = 0.5 to 4 um
(ngspice, tt, 200 uA), and its flicker noise at 1 MHz adds 29 times gm at L = 0.5 um, 9 times at
L = 1 um and 2.5 times at L = 2 um, which is where the "3 to 7.5 times gm" of the tool notes comes
from. About half of the hold term lies between 10 and 100 MHz.

Adopted design (commit 273d970)
-------------------------------

The input pair went from W/L = 190/0.5 to 171/0.35 um (see the failure note on the hold
amplifier's noise, fourth pass), with the flip switches' and the undrawn blocks' wire loads above,
on the corrected bench. From ``signoff sim`` runs ``build/amp/q_sign`` (sign-off corners) and
``build/amp/q_box`` (the box's hot points). All noise figures are in uV rms differential.

.. list-table::
   :header-rows: 1

   * - Corner
     - beta
     - Track term
     - Hold term
     - Total
     - Total before (bfcb0f7, corrected bench)
   * - tt
     - 0.743
     - 104.8
     - 101.7
     - 146.0
     - 154.0
   * - ss_cold
     - 0.761
     - 93.1
     - 89.8
     - 129.4
     -
   * - ss_hot
     - 0.770
     - 108.9
     - 108.0
     - 153.3
     -
   * - ff_cold
     - 0.715
     - 108.4
     - 103.4
     - 149.8
     -
   * - ff_hot
     - 0.726
     - 126.6
     - 124.3
     - 177.4
     - 187.0
   * - ff, 1.62 V, 105 C, low passives
     - 0.726
     - 126.6
     - 124.1
     - 177.3
     - 186.8
   * - fs, 1.62 V, 105 C, low passives
     - 0.725
     - 126.6
     - 123.0
     - 176.5
     - 186.0

ff_hot is still the worst corner, now with 23 uV to the limit of 200 and 2.6 uV under the aim of
180. The table at the top of this note is of commit 221ac76 on the former bench.
