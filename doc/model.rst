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
     - On-resistance of the sampling nfet, Ron = 1/(K (Vgs - Vth)), with Vgs from Eq. 7 of "A 14-bit
       100-MS/s CMOS pipelined ADC featuring 83.5-dB SFDR" (Section 3.1) and Vth from its Eq. 5
   * - ``switch_sample``
     - Eq. 10 of the same paper: the sampling capacitor lags the input by Ron Cs dvin/dt
   * - ``amplifier_gain``, ``held_value``
     - Flip-around hold with the amplifier's gain compressed over the swing, A(v) = A0 (1 - c v^2)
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
Eq. 14 and sets the switch's HD3 in normal operation, which is about -112 dBc at tt and 4.92 MHz.
Like Eq. 14 it grows 6 dB for each doubling of the input frequency and 12 dB for each doubling of
the amplitude.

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
   * - ``r0``, ``vq``, ``v1``, ``v2``
     - ``model/decks/device.sp``: the switch's width, length and fingers read from the drawn
       core's extraction, biased at the quiescent Vgs, with its bulk on the source. vq is the
       overdrive Vgs - Vth at the quiescent point, the VQ of Eq. 9.
   * - ``cboost``, ``sample_cap``
     - The same deck: AC current of one cap_mim_m3_1 of each size read from the extraction
   * - ``cgg``, ``drive_curvature``, ``cgg_track``
     - ``model/decks/switch_drive.sp``: the whole circuit clocked with a DC input at seven levels,
       Vgs read at the end of the fourth track phase, then four moves of the input 10 ns into
       that track phase
   * - ``gain0``, ``compression``
     - ``benches/amp.sp``: the hold loop's gain at 0 and +-0.6 V held output
   * - ``beta``, ``noise_track``, ``noise_hold``
     - ``benches/noise.sp``
   * - ``f_unity``, ``slew``, ``settle_start``
     - ``model/decks/settle.sp``: one hold of 0.6 V from the reset output. The slew rate is the
       mean slope from 20 % to 70 % of the step, the time constant is fitted to the tail after
       any overshoot, and f_unity = 1/(2 pi beta tau).
   * - ``offset``
     - ``benches/offset.sp`` (the run's own mismatch sample)

The Python that turns the logs into parameters is ``python/model_params.py`` with its tests, and
``python/model_bench.py`` runs the decks, the model and the comparison.

Comparison with the transistors
-------------------------------

The bench runs the ``tran`` deck twice, at full scale and at half scale. The transistors' SFDR is
compared with the model's only where the largest spur of the full-scale record is a harmonic of
order 3 or more and falls by at least 9 dB at half scale. A distortion of order k falls by
6 (k - 1) dB, while the solver's own error, which does not scale with the input, rises by 6 dB
(see the note on transient convergence). Where the check fails the bench prints no
``sfdr_error_db``, so the ``model_agreement`` row fails rather than compare the model with the
solver.

``make model`` runs the bench at tt, the ``tran`` bench at three odd bins (1.17, 2.42 and
4.92 MHz), and the model alone at every odd bin from 0.55 MHz to 4.92 MHz, into
``build/model/sfdr_sweep.csv``.
