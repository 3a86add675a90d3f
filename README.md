# kea-hold

kea-hold is a differential bootstrapped track-and-hold for SKY130 (1.8 V devices). It sits in front
of a 10-bit SAR converter that samples supply-droop and thermal-diode voltages at 10 MS/s, and its
main figure is an SFDR of 66 dB at 4.921875 MHz with a 1.2 Vpp differential input.

Each input switch is an nfet_01v8 in an isolated p-well over a deep n-well. While the switch tracks,
a bulk switch ties the p-well to the input, so the threshold does not move with the signal and the
body-effect terms drop out of the switch's third harmonic. The p-well is grounded only after the gate
has fallen. What is left is the charge shared between the boost capacitor and the gate, which is
sized against Cgg with the closed-form HD3 model of "A 14-bit 100-MS/s CMOS pipelined ADC featuring
83.5-dB SFDR" (Section 3.1, Eq. 14).

```
           50 ohm                kea_hold_core
 INP ──/\/\──[bootsw]── TOPP ──||Cs 1 pF||── BOTP ──┬──────── ota INN ─┐
                                                  [bpsw]── VBP         ota ├── OUTP ──┤├ 1 pF
 INN ──/\/\──[bootsw]── TOPN ──||Cs 1 pF||── BOTN ──┴──────── ota INP ─┘   ├── OUTN ──┤├ 1 pF
            TOPP/TOPN ──[flipsw: bootsw x2, shortsw]── OUTP/OUTN        [cmfb] SC, to VCM
 RST_N, TEST_TRACK ──[kea_hold_ctrl]── TRK, READY
 CLK, TRK ──[clkgen]── PH1 PH1E PH2 PHPW and complements
 IBIAS ─────[bias]──── amplifier biases, VCMB, VBP
```

The bottom plates are opened first by the early phase PH1E, which sets the sampling instant. In hold
the sampled charge sits on Cs between each output and the amplifier input (flip-around), so the
gain is one to within the amplifier's loop gain.

A small controller, `kea_hold_ctrl` (synthesisable SystemVerilog, routed by the stock OpenROAD
flow), turns TEST_TRACK into the forced-track request TRK and raises READY 16 cycles after reset or
after a forced track, 3.2 times the worst start-up that the `startup` bench measures at the
sign-off corners after its 1 us supply ramp. Its routed netlist of kit cells is simulated at
transistor level in the `track` and `startup` benches, where it acts. In `tran` it only holds TRK
low, and it made a run take 75 minutes of one core instead of 14.5 for the same SFDR to within
0.2 dB, so `tran` runs without it; the controller note gives that measurement.
The datasheet (`doc/datasheet.md`) lists the pins, the operating conditions and every row.

## First run

Install the Python packages once with `python3 -m pip install -r requirements.txt`. Then

```
make typ              # or make typ FIN=2.4e6
```

builds the leaf netlists, draws and extracts the drawn blocks, routes the controller (about 3
minutes on an idle machine) and runs the `tran` bench at tt, which takes about 13 minutes of one core. A FIN
that is not a number between 0 and 5 MHz is refused before anything is built. The last lines are
signoff's: the figures of the run (`sfdr_db`, `gain`, `power_mw`, `fin_hz`, the input frequency
after snapping, and the input kick `kick_mv` and `kick_ma`), one line for each row that the run
judges, and a closing line. A row reads "met on the schematic" because the clock generator and the
bias are still simulated from their schematics (the core, the flip switches, the amplifier and
the CMFB are drawn and simulated from their extraction); "Not a sign-off" only says that one bench
at one corner is not the whole sign-off, which `make test` runs. The deck, its log and the held record are in
`build/signoff/kea_hold/spec/tran/tt/`.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 885af64 with an empty
HOME on an otherwise idle machine, which ran `signoff run` on every configuration in `signoff/`
(`core`, `flipsw`, `ota`, `cmfb` and `kea_hold`); all five ended `SIGNOFF PASS`. `make test` took
48 minutes of wall time and 342 CPU-minutes (user, ngspice included) on 8 cores. The datasheet,
`doc/datasheet.md`, is written from the same run (`doc/runs/`), and the table below is the same as
its table. Every bench of the whole circuit simulates the drawn core, flip switches, amplifier and
CMFB from their extraction (Magic, capacitance only, the amplifier's fingers joined), the routes
between them from estimated wire loads, and the clock generator and the bias from their schematic
netlists. The worst column is the worst of tt, ss_cold (ss, 1.62 V, 0 C), ss_hot (ss, 1.62 V,
105 C), ff_cold (ff, 1.98 V, 0 C) and ff_hot (ff, 1.98 V, 105 C); the stress rows run every corner
at 1.98 V and the long-track rows at 1.62 V. All four planted faults were caught in that run.

| Row | Limit | Typical | Worst (corner) | Source | Status |
|---|---|---|---|---|---|
| sfdr | at least 66 dB | 106.2 dB | 94.8 dB (ss_cold) | transistors, extracted blocks | met |
| switch_hd3 | at most -78 dBc | -130.5 dBc | -124.4 dBc (ss_cold) | transistors, extracted blocks | met |
| settling | at most 0.05 % | 0.002167 % | 0.01145 % (ss_hot) | transistors, extracted blocks | met |
| offset_sigma | at most 2 mV | 1.699 mV (sigma of 30 samples) | tt only | transistors, extracted blocks | met |
| noise | at most 200 uV | 149.2 uV | 180.8 uV (ff_hot) | transistors, extracted blocks | met |
| overstress (1.98 V) | at most 1 ns | 0.1451 ns | 0.1835 ns (ss_cold vdd=1.98) | transistors, extracted blocks | met |
| power | at most 3.6 mW | 3.18 mW | tt only | transistors, extracted blocks | met |
| model_agreement | at most 3 dB | 0.6044 dB | tt only | model in Icarus and Verilator, against the transistors | met |
| sfdr_stretch | at least 72 dB | 106.2 dB | tt only | transistors, extracted blocks | met (stretch, gates nothing) |
| function_tt | 0.98 to 1.01 | 1.001 | tt only | transistors, extracted blocks | met |
| function | 0.98 to 1.01 | 1.001 | 1.001 (ff_cold) | transistors, extracted blocks | met |
| loop_stability | at least 60 deg | 73.62 deg | 71.21 deg (ff_hot) | transistors, extracted blocks | met |
| cm_stability | at least 45 deg | 105.6 deg | 104.6 deg (ff_cold) | transistors, extracted blocks | met |
| startup | at most 5 us | 0.395 us | 0.495 us (ff_hot) | transistors, extracted blocks | met |
| logic_bench | at most 0 | 0 | no corner (event-driven) | Icarus and Verilator | met |
| logic_reset | at most 0 | 0 | no corner (event-driven) | Icarus | met |
| logic_setup_slack | at least 0 ns | 9.39 ns | the figure is the worse of ss_100C_1v60 and ff_n40C_1v95 | OpenROAD | met |
| logic_hold_slack | at least 0 ns | 0.1028 ns | the figure is the worse of ss_100C_1v60 and ff_n40C_1v95 | OpenROAD | met |
| logic_route | at most 0 | 0 | no corner (routing) | OpenROAD | met |
| amp_gain | at least 70 dB | 97.5 dB | 90.89 dB (ss_hot) | transistors, extracted blocks | met |
| junction_forward (1.98 V) | at most 300 mV | 249.9 mV | 278.7 mV (ff_cold vdd=1.98) | transistors, extracted blocks | met |
| switch_hd3_model | at most -90 dBc | -130.9 dBc | -124.9 dBc (ss_hot) | model (HD3 equation on an ngspice Vth sweep of nfet_01v8) | met |
| headroom | at least 100 mV | 152.4 mV | 109.5 mV (ff_hot) | transistors, extracted blocks | met |
| long_track_drive (1.62 V) | at least 1.11 V | 1.457 V | 1.256 V (ff_hot vdd=1.62) | transistors, extracted blocks | met |
| long_hold_change (1.62 V) | at most 300 uV | 41.6 uV | 120.2 uV (ss_cold vdd=1.62) | transistors, extracted blocks | met |
| fold_cm_stability | at least 45 deg | 110.6 deg | 108.1 deg (ff_hot) | transistors, schematic | met |

In the table above, the rows below the specification's are the project's own. `amp_gain` is the
amplifier budget of the design review, `switch_hd3_model` is the sizing check of the switch from the
HD3 model, `junction_forward` is the largest forward bias of any bulk, well or deep n-well junction
at 1.98 V in steady operation, and `fold_cm_stability` is the phase margin of the amplifier's
first-stage common-mode loop, `headroom` the smallest saturation margin of the biased devices in
hold, and the two long-track rows judge forced track and a stopped clock at their stated limits.
`model_agreement` compares the model's SFDR at 4.921875 MHz (105.88 dB in Icarus and Verilator)
with the transistors' in the model bench's own run at reltol 1e-6 (106.48 dB, a third harmonic that
falls by 16.3 dB at half scale). Rows not
met and parts not built are listed, each with its reason, in `signoff/pending`, which CI prints.

The drawn core (`make core`) holds both input switches with their boost capacitors, the two 1 pF
sampling capacitors and the bottom-plate switches, mirror-symmetric about one vertical axis. It is
113.2 um by 59.8 um (6780 um2 as signoff measures it), DRC clean in the kit's KLayout deck and
Magic's full rules, and matched by LVS. `signoff/core.toml` signs it off on its own at tt, ss_hot and
ff_cold with one row, the input switches' track-mode HD3 across the sampling capacitors:
-129.4 dBc at tt, -124.5 dBc at ss_hot and -136.2 dBc at ff_cold in the same CI run, all on the
extracted core, against the specification's -78 dBc.

![The drawn core](doc/kea_hold_core.png)

The hold stage is drawn too, each block by its own Magic script in `layout/` and signed off on
its own by a configuration of kind analog in `signoff/` (DRC clean in both decks, matched by LVS,
one row on the block alone at tt, ss_hot and ff_cold, on its extraction). The figures are from
the block's `signoff run signoff/BLOCK.toml` in the recorded CI run of 885af64, extracted layout.

| Block | Drawn as | Size (um) | Area (um2) | Own row | tt / ss_hot / ff_cold |
|---|---|---|---|---|---|
| `ota` | interdigitated pairs mirrored about one axis, common-centroid input pair with end dummies, the four 6 pF MIMs in a row above | 236.0 x 138.1 | 32697 | `ota_gain`, gain in flip-around feedback, at least 70 dB | 101.0 / 93.8 / 103.0 dB |
| `cmfb` | sense capacitors facing each other across the axis, refresh capacitors outside them, switches below | 62.0 x 30.8 | 1911 | `cmfb_cm_error`, CMC against VCMB after 40 cycles, at most 5 mV | 0.381 / 0.354 / 0.376 mV |
| `flipsw` | both bootstrapped flip switches mirrored in one deep n-well, drawn by the core's own procedures, the output short across the axis | 86.6 x 57.8 | 5028 | `flip_ohm`, on-resistance in hold, at most 300 ohm | 83.2 / 125.2 / 54.9 ohm |

Every bench of the whole circuit simulates these blocks from their extraction (capacitance only).
The amplifier's 213 fingers would each be a device in signoff's extraction, which made every
bench two to three and a half times as slow, so the benches take its own flat extraction with the
parallel fingers joined into one device each (`python/merge_fingers.py`; see the note on CI time).
The notes on each block's layout give what the extraction moved at tt. Over the sign-off corners,
the CI run of 3806734 (the hold stage from its schematics, with estimated wire loads) against the
recorded run of 885af64 (drawn and extracted) reads, worst corner first:

| Row | Schematic hold stage | Drawn hold stage |
|---|---|---|
| sfdr | 96.67 dB (ss_cold), 105.64 dB (ss_hot) | 94.80 dB (ss_cold), 101.43 dB (ss_hot) |
| settling | 0.0112 % (ss_hot) | 0.0115 % (ss_hot) |
| noise | 178.8 uV (ff_hot) | 180.8 uV (ff_hot) |
| offset_sigma | 1.631 mV | 1.699 mV |
| loop_stability | 72.65 deg (ff_hot) | 71.21 deg (ff_hot) |
| cm_stability | 106.33 deg (ff_cold) | 104.56 deg (ff_cold) |
| amp_gain | 91.80 dB (ss_hot) | 90.89 dB (ss_hot) |
| junction_forward | 273.4 mV (ff_cold) | 278.7 mV (ff_cold) |
| overstress | 0.172 ns (ss_cold) | 0.184 ns (ss_cold) |
| long_hold_change | 130.5 uV (ff_cold) | 120.2 uV (ss_cold) |

The SFDR falls most at the slow corners (4.2 dB at ss_hot). With its extracted wiring the
amplifier has a 5 % lower unity-gain frequency and about 1 dB less gain, and the model bench's
static cubic of the whole loop grew from -4.1e-5 to -5.5e-5 at tt; which of these sets the drop
was not separated.

![The drawn amplifier](doc/ota.png)
![The drawn CMFB](doc/cmfb.png)
![The drawn flip switches](doc/flipsw.png)

`make corners` and `make mc` run the same benches over the whole box and over fixed-seed mismatch.
The last corner sweep ran `noise`, `step` and `headroom` at 35 points (the sign-off corners, every
process corner at both supplies and both temperatures, the passives crossed with the transistors,
and every passive corner at 1.62 V and 105 C) on the circuit of b5e965c: noise at most 178.8 uV and
settling at most 0.0151 % everywhere, and headroom 97.8 mV at one point, which stands in
`signoff/pending`. A second run at the same points met `loop` (63.5 deg worst, at fs with low
passives, 1.62 V, 0 C), `amp`, `ota_cm` and `startup` everywhere. The runs are recorded in `doc/corners.rst` and `doc/mismatch.rst`; the mismatch
run is of an earlier circuit and says so.

## Use

| Command | What it does |
|---|---|
| `make typ` | the whole circuit at typical on a coherent 128-sample record; `make typ FIN=4.9e6` snaps the input to the nearest odd bin (4.921875 MHz by default) |
| `make core` | draws the core in Magic (`layout/kea_hold_core.tcl`) into `build/layout/`; `make core-plot` redraws `doc/kea_hold_core.png` with KLayout |
| `make ota`, `make cmfb`, `make flipsw` | draw the amplifier, the CMFB and the flip switches (`layout/ota.tcl`, `layout/cmfb.tcl`, `layout/flipsw.tcl`, which shares `layout/bootsw.tcl` with the core); `make ota-plot`, `cmfb-plot` and `flipsw-plot` redraw their pictures |
| `make flow` | the controller through the stock OpenROAD flow, and its netlist of kit cells for the benches |
| `make logic` | the controller's self-checking bench around the model in Icarus and Verilator, and its reset test |
| `make model` | the model bench at tt, the `tran` bench at three odd bins, and the model over every odd bin from 0.55 to 4.92 MHz, into `build/model/sfdr_sweep.csv` |
| `make datasheet` | `tran`, `step` and `loop` at tt for the plots, then `doc/datasheet.md` from the recorded run in `doc/runs/` |
| `make corners` | the benches at the five sign-off corners and every point of `sweep/corners.toml` (the rest of the supply and temperature box, the passives crossed with the transistors, and every passive corner at 1.62 V and 105 C), into `doc/corners.rst`; `make corners BENCHES="noise step"` runs some of the benches only, and `JOBS=N` sets the parallel runs (8 by default) |
| `make mc` | fixed-seed mismatch at tt (30 samples of `offset`, 10 of `tran` and `step`), into `doc/mismatch.rst` |
| `make test` | builds the netlists, the core and the controller, runs the Python tests, then `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

They build what they need from the sources in the repository. They need ngspice 45, xschem and
Magic with the SKY130 PDK under `$PDK_ROOT`, OpenROAD with its flow scripts in `$FLOW_HOME`,
Icarus Verilog and Verilator, KLayout's Python module (`$PYTHON_EXE`) for the core's picture,
Python 3 with numpy, matplotlib and pytest, and `signoff`, the project's sign-off tool. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`.

## Files

| Folder | Content |
|---|---|
| `xschem/` | leaf schematics: `bootsw`, `bpsw`, `shortsw`, `ota`, `cmfb`, `bias`, `clkgen` |
| `spice/` | `kea_hold_core`, `flipsw`, `kea_hold` (with `kea_hold_open`, the same circuit with its hold loop brought out and no controller), and `pw2dn` with the well diodes of the drawn switch |
| `layout/` | the Magic scripts of the core, the amplifier, the CMFB and the flip switches (with the bootstrapped switch's procedures that the core and the flip switches share), the flat extraction of a drawn block, and the script of the pictures |
| `rtl/` | the controller `kea_hold_ctrl`, its benches and their runner |
| `flow/` | the controller's OpenROAD configuration, its run script and the netlist writer |
| `model/` | the real-number model, its record bench, and the decks of its block simulations |
| `benches/` | ngspice decks, one for each bench of the sign-off, the shared harness and the keepers of the small-signal benches |
| `python/` | coherent FFT, held-record and loop-gain figures, stress scan, headroom, HD3 model, model parameters and bench, input-frequency check, finger joining of an extraction, datasheet and sweep reports, with their tests |
| `signoff/` | the sign-off configurations (`kea_hold.toml`, and `core.toml`, `ota.toml`, `cmfb.toml`, `flipsw.toml` for the drawn blocks alone), the copy of the locked limits, and `pending` |
| `sweep/` | the configurations of `make corners` (the whole box, the crossings and every passive corner at 1.62 V, 105 C) and `make mc`, outside `signoff/` so that CI does not run them |
| `tests/cases/` | the planted faults, each a patch that signoff applies to a copy, and a sweep file for the datasheet's tests |
| `doc/` | datasheet, design review, failure notes, model, controller, bias, noise budget, long track and stopped clock, transient convergence, what limits the SFDR, the drawn blocks' layouts, CI time, corner, crossed-corner and mismatch runs |

## Notes

- The flip switches reuse `bootsw`, so `flipsw` is a SPICE level above two `bootsw` and `shortsw`
  rather than a leaf schematic.
- The kit's `sky130_fd_pr__model__parasitic__diode_pw2dn` stops every operating point in ngspice 45.
  `spice/pw2dn.spice` is the kit's card without its picohm series resistance (see the failure note
  "The kit's well diode stops every operating point"). Magic extracts no such diode, so the diodes of
  the drawn p-wells sit one level above the core, sized from the drawn wells.
- ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure
  is an estimate from `.noise`: the sampled charge of the islands in track (or kT/(beta Cs) where
  that is larger, because the kit's nfet reads about 12 % under kT/C in triode), and the hold term
  at the output.
- The `tran` bench runs at reltol 1e-5. At tt that reads 0.3 dB under the model bench's own run
  at reltol 1e-6 (106.21 against 106.48 dB in the recorded run), the setting at which the tt figure
  converges and which the model is compared with. At ss_hot and ss_cold the 1e-5 figures were
  converged to within 0.2 dB on an earlier circuit (see the notes on transient convergence and on
  what limits the held SFDR).
- The routed controller adds 548 transistors to about 210 in the analog blocks, and makes each
  time step five times as costly. `track` and `startup`, where it acts, carry it. In `tran` it
  does not act (it holds TRK low through the record), and with it one `tran` run at tt took 75
  minutes of one core instead of 14.5, with SFDR 111.45 dB against 111.67 dB, so `tran`, `step`,
  `offset` and `stress` run the circuit without it, with TRK held low through 50 ohm as the
  controller holds it (see the controller note). This is a choice of the bench, not a pending
  row.
- CI took 48 minutes of wall time and 342 CPU-minutes on 8 cores in the recorded run, on an
  otherwise idle machine, against about 30 minutes aimed at (43 minutes and 282 CPU-minutes in the
  run of 75e2765, before the hold stage was drawn). The note on CI time gives each bench's share:
  the model bench and `tran`, more than half of it, cannot shrink without comparing the model with
  the solver's error or judging the SFDR at fewer corners. signoff starts the benches in the order
  of the specification's rows, so the model bench starts about 19 minutes in and, with `startup`,
  ends the check. On a machine with two cores the same work would take over two hours.
- The kit's standard-cell netlists give no junction areas; the netlist writer adds the estimate that
  the xschem symbols use. The controller's wiring is not extracted.
- Four planted faults are caught in CI: the sampling p-wells tied to VSS (caught by `overstress`),
  the boost capacitors drawn at half their size (caught by `junction_forward`; it also moves the
  model's switch parameters and its SFDR, see the patch's note), the sampling p-well taps drawn onto
  the boost capacitors' p-wells (caught by `lvs`), and a controller whose READY count is not
  re-armed after a forced track (caught by the logic bench).
- `model_agreement` is met at the fourth recorded attempt: the model reads 0.60 dB below the
  transistors at tt in the recorded run. The model's sweep against frequency and its attempts are in the model note.
- Forced track (TEST_TRACK) and a clock stopped low may last at most 500 us, and a clock stopped
  high at most 10 ms: nothing recharges the boost capacitors then, and leakage drains the gate
  drive. The `long_track` bench judges each mode at its limit at 1.62 V, where the drive has the
  least to lose (see the note on long track and stopped clock).
- The `headroom` bench reads the operating point in hold with the outputs at VCM +- 0.3 V and
  prints the smallest Vds - Vdsat over the 37 amplifier and bias devices whose role needs
  saturation, picked by their gate nets (the CMFB holds only switches). Its project row asks for
  100 mV at every corner (see the bias note).
- The crossed-corner run (`doc/crossed_corners.rst`) found the output common mode up to 11 mV off
  VCM, which failed `startup` at sf with low passives, 1.62 V, 105 C. The VCMB replica was resized,
  and every crossing now settles (see the failure note on the output common-mode offset).
