Real-number model
=================

``model/kea_hold_model.sv`` is a real-number SystemVerilog model of the whole track-and-hold. It
runs in Icarus and in Verilator, and ``model/kea_hold_model_tb.sv`` takes from it the same coherent
128-sample record as the ``tran`` bench: CLK at 10 MHz, high for hold, the held difference read
45 ns after each rising edge, four cycles skipped. Each mechanism is one function.

.. list-table::
   :header-rows: 1

   * - Function
     - Mechanism
   * - ``overdrive``, ``switch_resistance``
     - On-resistance of the sampling nfet, Ron = Rs + 1/(K (Vgs - Vth)), with Vgs from Eq. 7 of "A
       14-bit 100-MS/s CMOS pipelined ADC featuring 83.5-dB SFDR" (Section 3.1), Vth from its Eq. 5,
       and a series part Rs that does not follow the gate
   * - ``switch_sample``
     - Eq. 10 of the same paper: the sampling capacitor lags the input by Ron Cs dvin/dt
   * - ``amplifier_gain``, ``held_value``
     - Flip-around hold with the amplifier's gain compressed over the swing, A(v) = A0 / (1 + c v^2).
       c is set from the static transfer of the whole circuit, so it carries every nonlinearity
       that a DC input shows, not only the amplifier's.
   * - ``settled``
     - Slew-limited first-order settling from the reset output, started at PH2
   * - ``gaussian``
     - kT/(beta Cs) at the sampling instant and the hold amplifier's noise on the held value,
       from a seeded generator that both simulators draw alike

Offset is added to the held value. Noise is switched off (``+noise_on=0``) when the model is
compared with the transistors, because ngspice devices are silent in transient.

The switch
----------

For a slow input the switch resistance expands into Eq. 8 of the paper, and its HD3 is Eq. 14.
With the p-well on the source, V1 and V2 of Eq. 5 vanish (the bench fits them from a sweep of the
switch with its bulk on the source, and they come out below 1e-14). What is left is the gate drive.
We found that Eq. 7 with a fixed Cgg does not describe it:

- In normal operation the gate is discharged in every hold and takes its charge again from the
  boost capacitor at the start of track. Part of that charge goes into capacitances that depend on
  the input (the switch's own gate capacitance as it turns on, and junctions on the gate node), so
  Vgs at the end of track is a curved function of the input at the start of track. At tt we read
  dVgs/dvin = -0.048 (Cgg of 81 fF against 1.58 pF) and a curvature of 0.041 /V.
- Once the gate is on, a move of the input during track is shared with a slope of only -0.012
  (20 fF), because most of the gate's capacitance now moves with the channel and the p-well.
- The ``track`` bench holds the switch on for 600 ns with TEST_TRACK, so it sees only the second
  slope, and its HD3 (-131 dBc at tt) is far below the switch's HD3 in normal operation.

The model therefore sets the overdrive from the input at the start of track, with its curvature,
and adds the in-track share for the move since then. The curvature enters Ron like the V2 term of
Eq. 14 and sets the switch's HD3 in normal operation. Like Eq. 14 it grows 6 dB for each doubling
of the input frequency and 12 dB for each doubling of the amplitude.

The paper's Ron = 1/(K (Vgs - Vth)) also overstates how strongly Ron follows the gate. The device
deck reads Ron 50 mV either side of the quiescent Vgs: at tt it falls by 50.7 ohm/V, where r0/(Vgs -
Vth) gives 88.4 ohm/V. Source and drain resistance, velocity saturation and mobility degradation
make a part of Ron that does not follow the gate. The model writes it as a series part, Ron = Rs +
1/(K (Vgs - Vth)), with Rs = 35.6 of the 83.2 ohm at tt, so that Ron and its slope at the quiescent
point are the device's. The switch's HD3 then scales with the channel's share of Ron, 57 %, which
takes 4.8 dB off it: -116.8 dBc at tt and 4.92 MHz, against -111.9 with the paper's form (model
alone, compression off, parameters of the bench run at commit 6ace0ba below).

Note that Eq. 9 of the paper counts the second derivative of Vth where Eq. 8 needs its Taylor
coefficient, so Eq. 14 as printed weights the V2 and Cgg terms twice. The model uses the Taylor
form throughout. The project's ``switch_hd3_model`` row keeps Eq. 14 as printed, which errs on
the safe side.

Parameters
----------

Every parameter is taken by the ``model`` bench from block simulations of this corner's netlist,
in the same run. None is typed in.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - ``vcm``
     - Half the corner's supply
   * - ``r0``, ``r_series``, ``vq``, ``v1``, ``v2``
     - ``model/decks/device.sp``: the switch's width, length and fingers read from the drawn
       core's extraction, biased at the quiescent Vgs, with its bulk on the source. vq is the
       overdrive Vgs - Vth at the quiescent point, the VQ of Eq. 9. r_series follows from Ron
       read 50 mV either side of that Vgs: for Ron = Rs + a/Vov, r_down - r_up = 2 h a vq /
       (vq^2 - h^2) with h = 50 mV, with no error from the finite step.
   * - ``cboost``, ``sample_cap``
     - The same deck: AC current of one cap_mim_m3_1 of each size read from the extraction
   * - ``cgg``, ``drive_curvature``, ``cgg_track``
     - ``model/decks/switch_drive.sp``: the whole circuit clocked with a DC input at seven levels,
       Vgs read at the end of the fourth track phase, then four moves of the input 10 ns into
       that track phase
   * - ``gain0``
     - ``benches/loop.sp``: the hold loop's gain at 100 Hz with zero held output, over beta
   * - ``compression``
     - ``model/decks/hold_transfer.sp``: the whole circuit clocked with a DC input at nine levels
       from -0.6 to +0.6 V differential, the held output read 45 ns into the fourth hold. The
       cubic term k3 of held = g1 v (1 + k3 v^2) gives c = -k3 A0 beta. The amplifier's own
       compression from ``benches/loop.sp`` (gain at 0 and +-0.6 V) is printed beside it.
   * - ``beta``, ``noise_track``, ``noise_hold``
     - ``benches/noise.sp``
   * - ``f_unity``, ``slew``, ``settle_start``
     - ``model/decks/settle.sp``: one hold of 0.6 V from the reset output. The slew rate is the
       mean slope from 20 % to 70 % of the step, the time constant is fitted to the tail after
       any overshoot, and f_unity = 1/(2 pi beta tau).
   * - ``offset``
     - ``benches/offset.sp`` (the run's own mismatch sample)

Each deck was run once more at the next tighter reltol, at tt on the netlist of the bench run at
commit 6ace0ba (below), outside the bench:

.. list-table::
   :header-rows: 1

   * - Deck
     - Bench setting
     - Figures at the bench's setting
     - At the next tighter setting
   * - ``switch_drive``
     - 1e-5
     - curvature 0.04140 /V, share 0.04853 (0.04184 and 0.04845 at 1e-4)
     - 1e-6: 0.04143 /V, 0.04856
   * - ``settle``
     - 1e-5
     - slew 39.84 V/us, tau 2.2622 ns, PH2 2.046 ns after CLK
     - 1e-6: 39.84 V/us, 2.2626 ns, 2.042 ns
   * - ``hold_transfer``
     - 1e-6
     - cubic -1.627e-5 /V^2
     - 1e-7: -1.595e-5 /V^2

``switch_drive`` ran at 1e-4 in that run and was moved to 1e-5, which changes the switch term by 0.1
dB. The cubic of ``hold_transfer`` moves by 2 %, or 0.2 dB on the compressive part.

The Python that turns the logs into parameters is ``python/model_params.py`` with its tests, and
``python/model_bench.py`` runs the decks, the model and the comparison.

Comparison with the transistors
-------------------------------

The bench runs the ``tran`` deck at full and at half scale, each in four pieces of 32 periods that
run side by side (each piece starts with the input turned to where the one before it ends, 270
degrees further at 4.921875 MHz). Until the CI time was cut, the pieces were two of 64 periods,
and the figures below from earlier runs are of two pieces. It runs them at reltol 1e-6 with vntol 1e-9, the setting at which the tt figure
converges (114.61 dB against 114.79 dB at 1e-7, see the note on what limits the held SFDR), and
without the controller, whose TRK it holds low as the controller does after reset, because the
controller's 548 transistors make each time step about five times as costly. The ``tran`` bench
of the sign-off runs without it for the same reason (see the controller note).

The transistors' SFDR is compared with the model's only where the largest spur of the full-scale
record is a harmonic of order 3 or more and falls by at least 9 dB at half scale. A distortion of
order k falls by 6 (k - 1) dB, while the solver's own error, which does not scale with the input,
rises by 6 dB (see the note on transient convergence). Where the check fails the bench prints no
``sfdr_error_db``, so that the ``model_agreement`` row fails rather than compare the model with
the solver. At the bench's first setting (reltol 1e-5 in one piece) the check failed at tt: the
third harmonic fell only 5.3 dB at half scale.

Result at tt
------------

The row is met. In the CI run that the README names (commit 75e2765) the model reads 113.69 dB in
Icarus and Verilator alike, and the transistors 114.58 dB, whose third harmonic falls by 9.6 dB at
half scale, so the difference is 0.89 dB against the 3 dB of the ``model_agreement`` row. ``make
model`` on a fresh clone of commit 7433d4b read the same figures. The split below comes from the
bench's run ``signoff sim signoff/kea_hold.toml model --corner tt --out build/lead/model6`` at commit
6ace0ba, with ``switch_drive`` still at reltol 1e-4, where the model read 113.65 dB.

The note on what limits the held SFDR splits the transistors' HD3 at tt into a part in quadrature
with the signal (-116.5 dBc at 4.92 MHz, falling about 10 dB at 1.17 MHz) and a compressive part
of about -119 dBc that does not change with frequency. The model carries both:

- The compressive part comes from the static transfer of the whole circuit, whose cubic gives
  -116.7 dBc at full scale; the model with its switch and its settling ideal reads -116.7 dBc. The
  amplifier's own gain compression (``amp``) accounts for only about -128 dBc of it.
- The quadrature part is the switch term: -116.8 dBc in the model alone with its compression off,
  against -116.5 dBc in the transistors.

Together the model reads -113.65 dBc, the transistors -114.58 dBc.

Two faults of the third attempt were found by running the model with one mechanism at a time
(the switch ideal, the compression off, slew and f_unity ideal):

- The gain compression was written A0 (1 - c v^2). At full scale c v^2 = 0.37, which is not
  small: the loop's error 1/(A beta) then grows as 1/(1 - 0.37) rather than 1 + 0.37, and the
  model's own static transfer had a cubic 1.76 times the measured one (-111.8 dBc alone, against
  the -116.7 dBc from which c was set). A0 / (1 + c v^2) makes the loop's error exactly linear in
  c v^2, so the model's static cubic is the measured one.
- The switch's Ron fell as 1/(Vgs - Vth), 1.75 times faster with Vgs than the device's (above),
  which made the switch term 4.8 dB too large.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Model
     - Model (dB)
     - Transistors (dB)
     - Difference (dB)
   * - Switch drive from a forced-track run (share 0.017), time constant fitted across the
       overshoot (3.9 ns), compression from ``amp``
     - 94.6
     - 112.1 (reltol 1e-5)
     - 17.5
   * - Switch drive at the end of track in normal operation, with its curvature, time constant
       after the overshoot (2.27 ns), compression from ``amp``
     - 111.9
     - 114.7 (reltol 1e-6, two pieces)
     - 2.7
   * - As above, compression from the static transfer of the whole circuit, VCMB replica resized
     - 108.9
     - 114.6 (reltol 1e-6, two pieces)
     - 5.7
   * - As above, Ron with its series part from the device's slope, compression as A0 / (1 + c v^2)
     - 113.65
     - 114.58 (reltol 1e-6, two pieces)
     - 0.93

The second model met the row, but only because it left out the compressive part while it
overstated the switch term, and the two errors cancelled at 4.92 MHz. The third carried both
parts, each wrong in the way described above. The fourth carries both as the block simulations
measure them. Its switch term is within 0.3 dB of the transistors' part in quadrature; its
compressive part, the whole circuit's static cubic, is about 2 dB above the transistors' part in
phase at 4.92 MHz (about -119 dBc in the note on what limits the held SFDR).

Against frequency
-----------------

``make model``'s sweep (``doc/runs/sfdr_sweep.csv``, made on a fresh clone of commit 7433d4b, whose
model parameters are those of the CI run to the last digit) reads the model at 116.5 dB at 0.55
MHz, rising to 122.2 dB at 2.89 MHz and falling to 113.7 dB at 4.92 MHz. The switch term grows with
frequency, and its phase turns with it, because the gate drive is set by the input at the start of
track, 50 ns before the sampling instant; near 2.9 MHz it partly cancels the compressive term, whose
size and phase do not change. The transistors, in the bench's own pieces at reltol 1e-6, read
118.4 dB at 1.17 MHz, 128.1 dB at 2.42 MHz and 114.6 dB at 4.92 MHz. The model is 0.9 dB
pessimistic at 1.17 and 4.92 MHz. At 2.42 MHz the transistors cancel deeper, and the model is 6.7
dB pessimistic: there the two terms are close to equal and opposite in the transistors, so the
figure rests on their small difference, which the model does not resolve.

``make model`` runs the bench at tt, then the transistors at 1.17 and 2.42 MHz in the bench's
pieces (full scale, reltol 1e-6, header and netlist of the bench's run), and the model alone at
every odd bin from 0.55 MHz to 4.92 MHz, into ``build/model/sfdr_sweep.csv``. The committed copy in
``doc/runs/`` is the one that ``make model`` wrote on the fresh clone named above (its first lines
name the bench folder and the commit).
