Long track and stopped clock
============================

Each bootstrapped switch recharges its boost capacitor while it is off: the input switches in
hold, the flip switches in track. In normal operation that happens every clock period. Three modes
that a user can enter leave a switch on with nothing to recharge it, and the boosted top plate CT
then loses charge through leakage, which lowers the gate drive (G minus the switch's input):

- forced track (TEST_TRACK high), with CLK running or not, keeps the input switches on;
- CLK stopped low keeps the input switches on;
- CLK stopped high keeps the flip switches on inside the hold loop.

Leakage grows with temperature and the drive starts lowest at the lowest supply, so the worst case
is ff at 1.62 V and 105 C.

Limits
------

.. list-table::
   :header-rows: 1

   * - Mode
     - Longest time
     - After a longer one
     - Row at the limit
   * - TEST_TRACK held
     - 500 us
     - the switch rows are not held beyond it, and the first hold phase recharges while READY is still low
     - ``long_track_drive``
   * - CLK stopped low
     - 500 us
     - outside the stated use (see the datasheet, pin CLK)
     - ``long_track_drive``
   * - CLK stopped high
     - 10 ms
     - the held output is not specified
     - ``long_hold_change``

A clock stopped low stops everything that a refresh could run from. In forced track a refresh
from the running clock would need a clock port on ``bootsw`` and a second switched capacitor with
its own boosted switches, so we state a limit there as well.

``long_track_drive`` requires a drive of at least 1.11 V at the end of 500 us. That is
VDD - (VCM - 0.3 V) at 1.62 V: above it CT stays above VDD at the lowest point of a full-scale
input, so the recharge pfet M4 stays off and the gate still follows the input with a constant
drive. ``long_hold_change`` requires the held differential output to move by at most 300 uV
(0.05 % of 0.6 V) from 40 ns after hold begins to the end of 10 ms with CLK high.

Where the charge goes
---------------------

We ran the clock for two periods, stopped it low with TRK high and held the inputs at
VCM +/- 0.3 V. At ff, 1.62 V, 105 C on the schematic core of commit 7a43d0e (``--schematic``,
device currents read as ``@m...[id]``), 20 us into the forced track, the recharge
pfet M4 (then W = 3 um, L = 0.15 um) carried 18.3 nA from CT to VDD, and the path from G through
M11 and M12 to VSS 0.58 nA. M7, which joins G to CT,
carried 1.36 nA, most of it G's own capacitance following CT down. In track M4 has its gate on G,
which M7 joins to CT, so it stands at Vgs = 0 with VIN across it, and at the kit's shortest length
the pfet's off current is large.

A bare pfet with its gate and source at 2.73 V and its drain at VDD = 1.62 V leaks as follows. The
on-current is read with the gate at 0 and 0.3 V across the channel. Both are at ff, 105 C, from a
one-device deck run with ``signoff sim --schematic`` on the kit's models (not kept). A check of
the same bias outside signoff, on the kit's libraries with its own settings, read the off
currents 1.4 to 29 times higher (68.0 nA, 4.57 nA, 47.5 pA and 12.6 pA) and the cut from
3 / 0.15 to 5 / 0.25 as 1430 times:

.. list-table::
   :header-rows: 1

   * - W / L (um)
     - Off current
     - On current
   * - 3 / 0.15
     - 49.9 nA
     - 207 uA
   * - 4 / 0.18
     - 0.66 nA
     - 236 uA
   * - 5 / 0.25
     - 5.7 pA
     - 213 uA
   * - 7 / 0.35
     - 0.44 pA
     - 209 uA

M4 is now 5 um by 0.25 um. It keeps its recharge current in hold. In the same run on the changed
schematic M4 carries 5.4 pA, M11 and M12 0.59 nA and M7 1.24 nA, and the drive falls at
0.74 mV/us (about 1.2 nA on CT and G). What is left is the off current of M12 (nfet, 4 / 0.15),
which stands at nearly VDD because M11's gate is on VDD, and other leaks of G that ``[id]`` does
not show. At fs, 105 C the new M4 may still leak more than M12, but ``long_track`` reads 1.4235 V
there after 500 us against 1.2562 V at ff, 105 C. The flip switches reuse the cell and get the same
device.

In a fully drained switch M4 no longer holds CT at VDD, so a switch left on far beyond its limit
ends with less drive than before (0.36 V against 0.51 V at ff, 1.62 V, 105 C after 10 ms). That is
outside every stated limit.

Figures
-------

Forced track with the clock stopped low, DC input at VCM + 0.3 V, extracted core, 1.62 V. Drive in
volts, from an exploration deck that is not kept in the project (the clock and inputs of
``long_track``, 10 ms long, read at fixed times), run with ``signoff sim --corner C --at vdd=1.62``
on the sources of commit 7a43d0e (M4 at 3 / 0.15) and of commit c391d24 (M4 at 5 / 0.25):

.. list-table::
   :header-rows: 1

   * - Corner at 1.62 V
     - 0.3 us
     - 10 us
     - 100 us
     - 1 ms
     - 10 ms
   * - ff, 105 C, M4 3 / 0.15
     - 1.458
     - 1.270
     - 0.635
     - 0.505
     - 0.505
   * - ff, 105 C, M4 5 / 0.25
     - 1.457
     - 1.450
     - 1.414
     - 1.062
     - 0.363
   * - ss, 105 C, M4 3 / 0.15
     - 1.480
     - 1.470
     - 1.417
     - 1.049
     - 0.499
   * - tt, M4 3 / 0.15
     - 1.467
     - 1.463
     - 1.458
     - 1.428
     - 1.222

With M4 at 3 / 0.15 the drive at ff, 1.62 V, 105 C fell below 1.11 V after about 22 us. It now
does so after about 0.9 ms. A copy of ``long_track`` with CLK running through 10 us of forced track
read 1.2642 V at ff_hot and 1.62 V against 1.2646 V with the clock stopped (M4 at 3 / 0.15). In
forced track ``clkgen`` holds every phase static, so the bench stops the clock.

``long_track`` at the sign-off corners, run at 1.62 V by its rows (``signoff sim
signoff/kea_hold.toml long_track --corner C``, commit c391d24, extracted core, schematic
flip switches):

.. list-table::
   :header-rows: 1

   * - Corner at 1.62 V
     - Drive at 0.3 us (V)
     - Drive at 500 us (V)
     - R0 rise (dB)
     - Flip drive at 10 ms (V)
     - Held change (uV)
   * - tt
     - 1.4639
     - 1.4563
     - 0.06
     - 1.513
     - 86.9
   * - ss_cold
     - 1.4724
     - 1.4664
     - 0.05
     - 1.538
     - 45.3
   * - ss_hot
     - 1.4773
     - 1.4485
     - 0.23
     - 1.061
     - 13.1
   * - ff_cold
     - 1.4569
     - 1.4499
     - 0.06
     - 1.508
     - 71.3
   * - ff_hot
     - 1.4570
     - 1.2562
     - 1.89
     - 0.291
     - 50.6

The rest of the box at 105 C, from ``signoff sim sweep/corners.toml long_track --corner C`` on the
same commit, reads 1.4235 V at fs, 1.341 V at sf and 1.3989 V at tt after 500 us (all at 1.62 V),
with held changes of 113.5, 45.8 and 41.7 uV after 10 ms.

R0 is the on-resistance of a copy of the sampling nfet with its p-well on its source, at the drive
left and at the drive at the start. With the p-well following the source the closed-form HD3
model of the switch is proportional to R0, so the model's HD3 rises by the same number of dB
(1.89 dB at ff_hot). At ff_hot and 1.98 V the drive reads 1.5157 V after 500 us against the
1.29 V that the same argument asks there, so 1.62 V is the worse supply. The bench takes 10 to 25 s of one core per corner.

The flip switches at ff_hot are down to 0.29 V of drive after 10 ms with CLK high, under their
threshold, and the held output still moves by only 50.6 uV. In hold the flip switch carries no
current once the output has settled, so a weak switch keeps the loop closed.

Effect on the other rows
------------------------

M4's larger gate loads G a little and pulls CT down a little further when G falls at the start of
hold. We ran the benches that see it once before (sources of commit 7a43d0e) and once after
(commit c391d24), each as ``signoff sim signoff/kea_hold.toml BENCH --corner C`` on the extracted
core:

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figure
     - Before
     - After
   * - ``stress``, ff_cold, 1.98 V
     - ``overstress`` (ns above 2.1 V)
     - 0.1174
     - 0.1129
   * - ``stress``, ff_cold, 1.98 V
     - ``junction_forward`` (mV)
     - 264.2
     - 272.6
   * - ``track``, tt
     - HD3 (dBc), gate drive (V)
     - -130.86, 1.6498
     - -130.91, 1.6455
   * - ``track``, ss_cold
     - HD3 (dBc), gate drive (V)
     - -124.71, 1.4849
     - -124.73, 1.4823
   * - ``startup``, tt
     - settle, READY (us)
     - 0.395, 1.9008
     - 0.395, 1.9008
   * - ``startup``, ss_cold
     - settle, READY (us)
     - 0.195, 1.9012
     - 0.195, 1.9012
   * - ``tran``, tt
     - SFDR (dB), power (mW)
     - 111.67, 3.0986
     - 111.82, 3.0993
   * - ``step``, ss_hot
     - settling error (%)
     - 0.0182
     - 0.01825

The drain junction of M4 sets ``junction_forward`` in both runs, and it leaves 27.4 mV of margin.
The SFDR of ``tran`` at tt moves by less than the solver's error at its tolerance (see the note on
the convergence of the transient benches).
On the schematic core at ff_cold and 1.98 V, the gate-source pair of M4 (and the drain-source pair
of M7, the same two nets) now peaks at 2.27 V instead of 2.15 V at the start of track, for 0.031 ns
above 2.1 V, because G takes a little longer to rise onto CT.

The extracted wiring of one input switch reads 32.4 fF on G, 94.1 fF on CT, 21.1 fF on P and
136.0 fF on PWB, against 32.4, 93.9, 21.1 and 136.0 fF before.

Not run
-------

- The track-mode HD3 of the whole circuit with a drained boost. The bench reads the drive and R0
  with a DC input, and the HD3 figure above is the model's.
- Mismatch and the crossed corners of ``long_track``, and 1.98 V at any corner other than ff_hot.
- CLK stopped high for longer than 10 ms.
- The planted fault ``boost_cap_half`` on the changed cell at the other four corners. At ff_cold
  its ``junction_forward`` reads 400.9 mV (caught). The model figures in its patch were not rerun.
- ``noise``, ``step``, ``offset``, ``loop`` and ``model`` with the changed cell.
