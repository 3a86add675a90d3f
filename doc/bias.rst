Bias
====

The bias cell takes the 10 µA bench current into IBIAS and makes every DC level of the hold
amplifier, its common-mode feedback and the bottom plates. It is not self-biased. M1 is the IBIAS
diode, and the nfet legs M2 and M6 mirror it.

.. list-table::
   :header-rows: 1

   * - Output
     - Made by
     - Sets
     - tt
   * - PBIAS
     - M2 into the cascoded pfet diode M3, M4 (tail density)
     - amplifier tail M0, loads M11, M12, every pfet mirror of the bias
     - 0.587 V
   * - PCAS
     - pfet cascode replica M7 between R2 and R3, with M6
     - every pfet cascode (amplifier M13, M14, bias M4, M12, M16, M19)
     - 0.182 V
   * - NBIAS
     - M11, M12 into the cascoded nfet diode M13, M14 (fold sink density)
     - amplifier fold sinks M3, M4, replica sink M17
     - 0.920 V
   * - NCAS
     - Vgs multiplier M10, R4, R5, fed by M8
     - every nfet cascode (amplifier M9, M10, bias M13, M23)
     - 1.268 V
   * - VCMB
     - replica of one fold node and of the output stage (M15 to M23)
     - reference of the CMFB
     - not read here
   * - VBP
     - M18, M19 into R1, decoupled by C1
     - bottom plates and the amplifier's input common mode
     - not read here

The tt column comes from the ``headroom`` runs at tt listed below (PBIAS and NBIAS from the Vgs of
M3 and M14).

Cascode references
------------------

The pfet cascodes have \|Vth\| of 0.97 to 1.15 V with their bulk at VDD, so at 1.62 V their gate must
sit within a few hundred millivolts of ground, and no current source fits under it. PCAS is
therefore returned to ground by a resistor on purpose:

- M7 is a diode-connected copy of the cascodes (L = 0.5 µm, bulk at VDD) from PTOP to PCAS, at
  about their current density over the corners (2 to 8 µA on W = 2.5 µm).
- R2 feeds PTOP from VDD and R3, equal to R2, returns PCAS to ground. M6 takes a fixed 6 µA from
  PTOP.

PCAS is then (VDD − Vsg(M7) − 6 µA·R2)/2, and every cascode's source sits near PTOP, so the pfet
mirrors keep about VDD − PTOP. PCAS rises with temperature as the pfet threshold falls, which the
circuit needs: at ss and 1.62 V the mirrors allow at most 0.118 V at 0 °C, while the bias cascode
M12 (drain at NBIAS, 0.94 V) needs at least 0.124 V at 105 °C. The resistor ratio holds at every
resistor corner. The 6 µA term follows the resistor corner alone. The sign-off corners pair ss with
high resistors, where it lowers PCAS, and ss with low resistors is a crossed corner listed under
open items.

NCAS comes from M10, an nfet at the fold sinks' density (L = 2 µm, 15 µA on W = 2.1 µm), with R4
from its drain to its gate and R5 from its gate to ground. NCAS is 1.39 Vgs(M10). At that density
the Vgs stays near the nfet's zero-temperature-coefficient point (0.931 and 0.933 V at ss, 0 and 105
°C), so the fold nodes stay between 0.42 and 0.48 V at the five corners and follow the sinks'
threshold over process. M8, the PBIAS leg now at 20 µA, feeds it alone: with NCAS near 1.3 V, a pfet
cascode above it would not fit at 1.62 V.

The multiplier is a local feedback loop. Broken at M10's gate with a voltage injection, the bias
cell alone (10 µA into IBIAS, 0.3 pF on NCAS and 1 pF on PCAS for the cascode gates) has a loop gain
of 16 to 21 at low frequency, a unity-gain frequency of 19 to 26 MHz and a phase margin of 97 to
102° at the five corners. This was an exploration run by hand with ngspice on the models of each
corner, not a bench of the configuration.

The sizes were chosen from whole-circuit operating points with PCAS and NCAS forced by sources,
recorded in the failure note "Cascode references set by a device in triode". The two references draw
30.0 µA at tt (M6 5.9 µA, M7 4.4 µA, M8 19.8 µA) where the first bias drew 15.4 µA, so they cost 26
µW more.

Headroom
--------

The ``headroom`` bench runs the whole circuit with the hold loop closed as in ``kea_hold`` and the
input at 0.6 V differential, so the outputs hold VCM + 0.3 V and VCM − 0.3 V. Forty nanoseconds into
the third hold it lists every fet with ngspice ``show``. ``python/headroom.py`` then judges every
amplifier, CMFB and bias device whose role needs saturation, whatever its operating point: a device
whose gate is a clock phase or a boosted node is a switch and a device whose drain is its gate is a
diode, and both are left out. It prints the smallest Vds − Vdsat (Vsd − \|Vdsat\| for pfets) as
``margin_mv``, the device, and the count. Today it judges 37 devices (18 of the bias, 19 of the
amplifier). The CMFB holds only switches. The row ``headroom`` asks for at least 100 mV at every
corner.

The figures below are from ``signoff sim signoff/kea_hold.toml headroom --corner CORNER``, schematic
blocks around the extracted core. The first bias is commit cfea145. The new one was run on the
working tree that became commit c0553c0, whose netlists are the same. PCAS and NCAS are the bench's
printed node voltages.

.. list-table::
   :header-rows: 1

   * - Corner
     - First bias
     - New bias
     - Next devices
     - PCAS
     - NCAS
   * - tt
     - −181.8 mV, M6
     - 130.9 mV, M14
     - M17 135.1, amplifier M3 135.4
     - 0.182 V
     - 1.268 V
   * - ss_cold
     - −221.6 mV, M6
     - 76.9 mV, M2
     - M11 120.6, amplifier M0 121.7
     - 0.093 V
     - 1.295 V
   * - ss_hot
     - −271.6 mV, M6
     - 90.1 mV, M8
     - amplifier M9 92.0, M23 97.9
     - 0.145 V
     - 1.298 V
   * - ff_cold
     - −92.1 mV, M6
     - 134.5 mV, M14
     - M17 140.9, amplifier M3 141.4
     - 0.248 V
     - 1.235 V
   * - ff_hot
     - −130.1 mV, M6
     - 89.3 mV, M17
     - amplifier M3 89.7, M4 90.0
     - 0.300 V
     - 1.236 V

Devices without a prefix are the bias's. At these five corners every device that PCAS sets keeps at
least 119 mV (M11 at ss_cold, M12 at ss_hot). The row is met at tt and ff_cold. It is missed at
ss_cold by M2 and at ss_hot and ff_hot by the amplifier's fold node, as listed under open items.

Other benches
-------------

The references move the amplifier's operating point, so the benches that read the hold stage were
run on both biases: ``signoff sim signoff/kea_hold.toml BENCH --corner CORNER``, the first bias at
commit cfea145 and the new one on the working tree of commit c0553c0, schematic blocks around the
extracted core. A cell reads first bias / new bias, and the runs marked "not run" were left out
for time.

.. list-table::
   :header-rows: 1

   * - Figure, first bias / new bias
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Amplifier gain (dB)
     - 98.9 / 99.4
     - 99.0 / 100.0
     - 91.9 / 91.1
     - 100.1 / 101.5
     - 92.4 / 91.9
   * - First-stage CM phase margin (deg)
     - 108.9 / 110.6
     - 110.1 / 111.9
     - 109.2 / 110.0
     - 107.9 / 110.1
     - 107.1 / 108.1
   * - Noise (uV rms)
     - 155.0 / 155.7
     - 136.9 / 137.6
     - 162.4 / 162.7
     - 159.9 / 160.9
     - 196.5 / 196.9
   * - Hold loop phase margin (deg)
     - 76.7 / 76.7
     - not run / 75.8
     - 76.5 / 76.6
     - 75.8 / 75.7
     - not run / not run
   * - Output CM loop phase margin (deg)
     - 109.3 / 109.7
     - not run / 108.2
     - 109.7 / 109.9
     - 108.2 / 108.6
     - not run / not run
   * - Start-up (us)
     - 0.395 / 0.395
     - 0.195 / 0.195
     - not run / 0.295
     - not run / not run
     - not run / not run

The noise rises by 0.3 to 0.9 µV, which fits the thermal noise of R2 to R5 on the cascode gates (not
decoupled), though no run separated that term. At ff_hot it reads 196.9 µV against the 200 µV row.
The gain at ss_hot and ff_hot falls by 0.5 to 0.8 dB, because the fold cascodes M9, M10 now keep 92
and 107 mV there instead of 123 and 140 mV.

Closing the row
---------------

Two limits were left by the references alone:

- At ss_hot and ff_hot the amplifier's fold node had no 100 mV window. It must sit 100 mV above the
  sinks' Vdsat (380 mV at ss_hot) and 100 mV plus the cascodes' Vdsat (153 mV) below XA, which the
  output driver's Vgs holds at 0.725 V. The window was short by 7 mV at ss_hot and 3 mV at ff_hot,
  and M8 shared the limit, because VDD − NCAS must cover its Vdsat.
- M2 kept 77 mV at ss_cold, because PBIAS sits at 0.358 V and M2 had 281 mV of Vdsat at 10 µA on
  W = 1.4 µm, L = 2 µm.

The IBIAS mirror M1, M2 and the PCAS leg M6 are now three times wider (W = 4.2, 4.2 and 2.52 µm,
the same currents), which gave 116.8 mV at ss_cold. The fold sinks M3, M4 and their bias copies
M14, M17 and the multiplier's M10 are 1.3 times wider at the same currents, which lowers the sinks'
Vdsat by 42 to 46 mV at ss_hot and ff_hot and opens the window. NCAS then follows a lower Vgs, so R4 went from 78 to
88 µm (NCAS = 1.44 Vgs), the value that balances the sinks at ff_hot against M8 at ss_hot. With the
amplifier's pair at 171/0.35 µm, ``signoff sim signoff/kea_hold.toml headroom`` at the five
corners (commit b5e965c, except that its drawn core was still the one before the longer recharge
pfet) read:

.. list-table::
   :header-rows: 1

   * - R4
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 78 µm, sinks as before
     - 131.4
     - 117.0
     - 83.3 (M8)
     - 135.1
     - 90.1 (M17)
   * - 85 µm
     - 141.1
     - 117.5
     - 111.6
     - 146.2
     - 99.0
   * - 88 µm (adopted)
     - 151.8
     - 117.5
     - 114.5
     - 156.8
     - 109.3
   * - 90 µm
     - 158.9
     - 117.5
     - 106.2 (M8)
     - 163.8
     - 116.2

The wider sinks cost noise: 178.8 µV at ff_hot against 177.4 µV (``noise`` at ff_hot, ss_hot and
ss_cold, the same commit), and the step error at ss_hot reads 0.0112 %.

Open items
----------

- The crossed corners were not run here. A bias-only check of the change in ngspice (the cell alone
  with 1 pF on PCAS and 0.5 pF on NCAS, outside the configuration) read M12 at 71 to 78 mV at fs,
  1.62 V, 105 °C, because NBIAS follows the nfet there while PCAS follows only the pfet. It read
  M8 at 69 mV on the same corner and the mirror M11 at 99 mV at ss with low resistors, 1.62 V,
  0 °C. Every device stayed saturated. The ``make corners`` sweep should add the headroom bench,
  and the mismatch run should record NCAS, whose spread of about 10 mV (1σ) moves both fold nodes
  together.
