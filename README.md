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
after a forced track, four times the worst start-up that the `startup` bench measures. Its routed
netlist of kit cells is simulated at transistor level in the `track` and `startup` benches. In
`tran` it made every run take over 72 minutes of one core instead of 12, so `tran` runs without it
(see the controller note); that stands in `signoff/pending`.
The datasheet (`doc/datasheet.md`) lists the pins, the operating conditions and every row.

## Results

The table below is the last complete CI run, of commit 221ac76, before the controller, the model
and the resized VCMB replica were added. A whole CI run of the present circuit had not finished
when this work was handed over, so the datasheet (`make datasheet`) waits for it, and the rows that
this step added are given after the table from the runs that made them.

Every figure below comes from one run of `.ci/run` on a clean clone of commit 221ac76 with an
empty HOME, which ran `signoff run` on `signoff/core.toml` and `signoff/kea_hold.toml`. It took
38 minutes of wall time and 193 CPU-minutes (user and system, ngspice included) on 8 cores, while
the `make corners` and `make mc` runs shared the machine at low priority, so the wall time is an
upper bound. Every bench of the whole circuit simulates the drawn core from its extraction (Magic,
capacitance only) and the other blocks from their schematic netlists with estimated wire loads.
`switch_hd3_model` is a figure of the HD3 model, fed by an ngspice sweep of one nfet_01v8 at each
corner. The worst column is the worst of tt, ss_cold (ss, 1.62 V, 0 C), ss_hot (ss, 1.62 V, 105 C),
ff_cold (ff, 1.98 V, 0 C) and ff_hot (ff, 1.98 V, 105 C), and the stress rows run every corner at
1.98 V. The SFDR at tt is still limited by the solver's error and reads low; at ss_hot it is
converged to about 0.5 dB, and ss_cold, where this run reads the worst figure, was not part of the
convergence study (see the note on transient convergence). Both planted faults were caught in that
run.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| sfdr | at least 66 dB | 112.1 dB | 96.44 dB (ss_cold) | met |
| switch_hd3 | at most -78 dBc | -131.2 dBc | -125.1 dBc (ss_cold) | met |
| settling | at most 0.05 % | 0.0001167 % | 0.01752 % (ss_hot) | met |
| offset_sigma | at most 2 mV | 1.509 mV (30 samples) | tt only | met |
| noise | at most 200 uV | 155 uV | 196.1 uV (ff_hot) | met |
| overstress (1.98 V) | at most 1 ns | 0.1427 ns | 0.1799 ns (ss_cold) | met |
| power | at most 3.6 mW | 3.098 mW | tt only | met |
| model_agreement | at most 3 dB | not built |  | pending |
| sfdr_stretch | at least 72 dB | 112.1 dB | tt only | met (stretch) |
| function_tt | 0.98 to 1.01 | 1.001 | tt only | met |
| function | 0.98 to 1.01 | 1.001 | 1.001 (ff_cold) | met |
| loop_stability | at least 60 deg | 76.67 deg | 74.66 deg (ff_hot) | met |
| cm_stability | at least 45 deg | 109.3 deg | 107 deg (ff_cold) | met |
| startup | at most 5 us | 0.295 us | 0.395 us (ss_cold) | met |
| logic_bench | at most 0 | not built |  | pending |
| logic_reset | at most 0 | not built |  | pending |
| logic_setup_slack | at least 0 ns | not built |  | pending |
| logic_hold_slack | at least 0 ns | not built |  | pending |
| logic_route | at most 0 | not built |  | pending |
| junction_forward (1.98 V) | at most 300 mV | 237.7 mV | 263.9 mV (ff_cold) | met |
| amp_gain | at least 70 dB | 98.85 dB | 91.92 dB (ss_hot) | met |
| switch_hd3_model | at most -90 dBc | -120 dBc | -114.7 dBc (ss_hot) | met |
| fold_cm_stability | at least 45 deg | 108.9 deg | 107.1 deg (ff_hot) | met |

In the table above, the rows below the specification's are the project's own. `amp_gain` is the amplifier budget of the
design review, `switch_hd3_model` is the sizing check of the switch from the HD3 model,
`junction_forward` is the largest forward bias of any bulk, well or deep n-well junction at 1.98 V,
and `fold_cm_stability` is the phase margin of the amplifier's first-stage common-mode loop. Rows
not met and parts not built yet are listed, each with its reason, in `signoff/pending`, which CI
prints.

Rows added by this step, on the present circuit:

| Row | Limit | tt | Status | Run |
|---|---|---|---|---|
| model_agreement | at most 3 dB | 5.72 dB (model 108.86 dB, transistors 114.58 dB) | missed, pending | `.ci/run` of c6fb1d8 (its `tran` runs timed out, see below) |
| logic_bench | at most 0 | 0 | met | `signoff sim signoff/kea_hold.toml ... logic flow --corner tt` on the circuit of c6fb1d8 |
| logic_reset | at most 0 | 0 | met | the same run |
| logic_setup_slack | at least 0 ns | 9.39 ns | met | the same run |
| logic_hold_slack | at least 0 ns | 0.10 ns | met | the same run |
| logic_route | at most 0 | 0 | met | the same run |
| startup (with the controller) | at most 5 us | 0.395 us, READY 1.5 us later | met | `signoff sim signoff/kea_hold.toml track startup step --corner tt` on the circuit of c6fb1d8 |

The drawn core (`make core`) holds both input switches with their boost capacitors, the two 1 pF
sampling capacitors and the bottom-plate switches, mirror-symmetric about one vertical axis. It is
113.2 um by 59.8 um (6780 um2 as signoff measures it), DRC clean in the kit's KLayout deck and
Magic's full rules, and matched by LVS. `signoff/core.toml` signs it off on its own at tt, ss_hot and
ff_cold with one row, the input switches' track-mode HD3 across the sampling capacitors:
-129.4 dBc at tt, -124.9 dBc at ss_hot and -136.0 dBc at ff_cold in the same CI run, all on the
extracted core, against the specification's -78 dBc.

![The drawn core](doc/kea_hold_core.png)

`make corners` and `make mc` run the same benches over the whole box (every process corner at both
supplies and both temperatures) and over fixed-seed mismatch. Their last runs are recorded in
`doc/corners.rst` and `doc/mismatch.rst`.

## Use

| Command | What it does |
|---|---|
| `make typ` | the whole circuit at typical on a coherent 128-sample record; `make typ FIN=4.9e6` snaps the input to the nearest odd bin (4.921875 MHz by default) |
| `make core` | draws the core in Magic (`layout/kea_hold_core.tcl`) into `build/layout/`; `make core-plot` redraws `doc/kea_hold_core.png` with KLayout |
| `make flow` | the controller through the stock OpenROAD flow, and its netlist of kit cells for the benches |
| `make logic` | the controller's self-checking bench around the model in Icarus and Verilator, and its reset test |
| `make model` | the model bench at tt, the `tran` bench at three odd bins, and the model over every odd bin from 0.55 to 4.92 MHz, into `build/model/sfdr_sweep.csv` |
| `make datasheet` | `tran`, `step` and `loop` at tt for the plots, then `doc/datasheet.md` from the recorded run in `doc/runs/` |
| `make corners` | every bench at all 21 corners of the box, into `doc/corners.rst` (about two hours of an 8-core machine) |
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
| `layout/` | the Magic script of the core and the script of its picture |
| `rtl/` | the controller `kea_hold_ctrl`, its benches and their runner |
| `flow/` | the controller's OpenROAD configuration, its run script and the netlist writer |
| `model/` | the real-number model, its record bench, and the decks of its block simulations |
| `benches/` | ngspice decks, one for each bench of the sign-off, the shared harness and the keepers of the small-signal benches |
| `python/` | coherent FFT, held-record and loop-gain figures, stress scan, HD3 model, model parameters and bench, datasheet and sweep reports, with their tests |
| `signoff/` | the sign-off configurations (`kea_hold.toml`, `core.toml`), the copy of the locked limits, and `pending` |
| `sweep/` | the configurations of `make corners`, `make mc` and the crossed corners, outside `signoff/` so that CI does not run them |
| `tests/cases/` | the planted faults, each a patch that signoff applies to a copy, and a sweep file for the datasheet's tests |
| `doc/` | datasheet, design review, failure notes, model, controller, noise budget, transient convergence, what limits the SFDR, corner, crossed-corner and mismatch runs |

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
- The `tran` bench runs at reltol 1e-5. At tt that reads 2.6 dB low: the figure converges at
  114.6 dB (reltol 1e-6, and 114.8 dB at 1e-7), which is what the model bench compares with. At
  ss_hot and ss_cold the 1e-5 figures are converged to within 0.2 dB (see the notes on transient
  convergence and on what limits the held SFDR).
- The routed controller adds 548 transistors to about 210 in the analog blocks. `track` and
  `startup` carry it. `tran`, `step`, `offset` and `stress` run the circuit without it, with TRK
  held low by the bench as the controller holds it after reset.
- The kit's standard-cell netlists give no junction areas; the netlist writer adds the estimate that
  the xschem symbols use. The controller's wiring is not extracted.
- Four planted faults are caught in CI: the sampling p-wells tied to VSS (caught by `overstress`),
  the boost capacitors drawn at half their size (caught by `junction_forward`; it also moves the
  model's switch parameters and its SFDR, see the patch's note), the sampling p-well taps drawn onto
  the boost capacitors' p-wells (caught by `lvs`), and a controller whose READY count is not
  re-armed after a forced track (caught by the logic bench).
- `model_agreement` is not met: the model reads 5.7 dB below the transistors at tt, because its
  switch term is about 5 dB too large (see the model note). It stands in `signoff/pending` with its
  attempts.
- The recorded `make corners` run finds the noise row missed at ff and fs, 1.62 V, 105 C (212.8 and
  211.5 uV), outside the five sign-off corners. It stands in `signoff/pending`. That run predates
  the controller and the resized VCMB replica.
- The crossed-corner run (`doc/crossed_corners.rst`) found the output common mode up to 11 mV off
  VCM, which failed `startup` at sf with low passives, 1.62 V, 105 C. The VCMB replica was resized,
  and every crossing now settles (see the failure note on the output common-mode offset).
