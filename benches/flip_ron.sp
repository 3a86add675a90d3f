kea-hold flip_ron: on-resistance of the drawn flip switches in hold, outputs at VCM and VCM +- 0.3 V

.param vcm={vdd/2} swing=0
.include spice/pw2dn.spice

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCKS THROUGH 50 OHM
* Three cycles from track. PH2 rises 1.3 ns after PH1 falls and falls 1.1 ns before PH1 rises.
vph1 ph1_src 0 pulse({vdd} 0 50n 0.2n 0.2n 49.6n 100n)
vph1b ph1b_src 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.6n 100n)
vph2 ph2_src 0 pulse(0 {vdd} 51.5n 0.2n 0.2n 46.8n 100n)
vph2b ph2b_src 0 pulse({vdd} 0 51.5n 0.2n 0.2n 46.8n 100n)
rph1 ph1_src ph1 50
rph1b ph1b_src ph1b 50
rph2 ph2_src ph2 50
rph2b ph2b_src ph2b 50

* OUTPUTS AND TOP PLATES
* The amplifier outputs are ideal sources at VCM +- swing. Each top plate sits 10 mV above its
* output, so the current of vtopp and vtopn is the switch's alone.
voutp outp 0 {vcm+swing}
voutn outn 0 {vcm-swing}
vtopp topp outp 10m
vtopn topn outn 10m

xdut vdd vss topp topn outp outn ph1 ph1b ph2 ph2b pwp pwn pwbp pwbn pwdp pwdn flipsw

* P-WELL DIODES
xwells pwp pwn pwbp pwbn pwdp pwdn vdd bootsw_wells

.save i(vtopp) i(vtopn) v(outp) v(outn) v(xdut.xflp.g) v(xdut.xfln.g)
.tran 0.05n 300n

.control
set num_threads=1
set worst = 0
set lowest = 10
foreach level 0.3 0 -0.3
  alterparam swing=$level
  reset
  run
  * 35 ns into the third hold
  meas tran current_p find i(vtopp) at=285n
  meas tran current_n find i(vtopn) at=285n
  meas tran gate_p find v(xdut.xflp.g) at=285n
  meas tran gate_n find v(xdut.xfln.g) at=285n
  meas tran out_p find v(outp) at=285n
  meas tran out_n find v(outn) at=285n
  let ohm_p = 0.01/abs(current_p)
  let ohm_n = 0.01/abs(current_n)
  let drive_p = gate_p-out_p
  let drive_n = gate_n-out_n
  echo "outputs at VCM +- $level V: $&ohm_p ohm (P), $&ohm_n ohm (N), gate drive $&drive_p V (P), $&drive_n V (N)"
  if ohm_p > $worst
    set worst = $&ohm_p
  end
  if ohm_n > $worst
    set worst = $&ohm_n
  end
  if drive_p < $lowest
    set lowest = $&drive_p
  end
  if drive_n < $lowest
    set lowest = $&drive_n
  end
end

* A gate that is not boosted means the bootstrap did not charge, and the resistance would be a
* plain nfet's.
let flip_drive_v = $lowest
print flip_drive_v
if flip_drive_v < 1
  echo "flip_ron: a flip switch's gate is not boosted"
  quit 1
end
let flip_ohm = $worst
print flip_ohm
* batch mode would run the analysis again after this block
quit
.endc
.end
