kea-hold noise: sampled island charge and hold amplifier noise, estimated by .noise

.param clkdc=0 cpratio=0.5
.include benches/harness.sp
.include benches/keepers.sp

vinp srcp 0 {vcm}
vinn srcn 0 {vcm}
vtrk trksrc 0 0
rtrk trksrc trk 50

* FOUR NORMAL CYCLES, THEN HOLD; THE DC VALUE SETS THE PHASE OF EACH .NOISE
vclk clksrc 0 dc {clkdc} pwl(0 0 50n 0 50.2n {vdd} 100n {vdd} 100.2n 0 150n 0 150.2n {vdd} 200n {vdd}
+ 200.2n 0 250n 0 250.2n {vdd} 300n {vdd} 300.2n 0 350n 0 350.2n {vdd} 400n {vdd} 400.2n 0
+ 450n 0 450.2n {vdd})

* the loop stays closed; the break sources only read beta
xdut vdd vss inp inn ampp ampn outp outn vcm ibias clk trk kea_hold_break
vbrkp outp ampp dc 0 ac 0.5
vbrkn outn ampn dc 0 ac -0.5

* SAMPLED CHARGE
* In hold each island keeps the charge (Cs + Cp) V_BOT - Cs V_TOP that it had when its bottom plate
* opened, and the flip-around puts that charge over Cs on the output. cpratio is Cp/Cs = 1/beta - 1.
echarge charge 0 vol='(1+cpratio)*(v(xdut.xopen.botp)-v(xdut.xopen.botn))-v(xdut.xopen.topp)+v(xdut.xopen.topn)'
eacross across 0 vol='v(xdut.xopen.topp)-v(xdut.xopen.botp)-v(xdut.xopen.topn)+v(xdut.xopen.botn)'

* OUTPUT COMMON MODE IN THE SMALL-SIGNAL RUNS
* The switched-capacitor CMFB has no DC path, so a kept CMC leaves the output common mode to the
* open-loop gain from CMC to the outputs (about 40): a few mV of keeper error put it at 0.99 V or
* at the rail in the hold operating point. This noiseless servo pulls CMC toward its transient
* value plus 100 times the output common mode's error, so the operating point holds the outputs at
* VCM as the CMFB does. It acts on the common mode only. Off (1e15 ohm) in the transient.
.param rservo=1e15 hcmc=0.6
rkcms xdut.xopen.cmc kcms {rservo} noisy=0
ekcms kcms 0 vol='hcmc+100*((v(outp)+v(outn))/2-v(vcm))'

* CLOSED FORM
* Cs of this corner from a copy of the sampling capacitor, and the temperature in kelvin
xcsref csref 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
vcsref csref 0 dc 0 ac 0
bkelvin kelvin 0 v={temper+273.15}

.control
set num_threads=1
op
let settled = v(xdut.xopen.vcmb)
set cmcv = $&settled
alterparam cmcstart=$cmcv
reset
tran 0.05n 470n
meas tran supply find v(vdd) at=1n
set vddv = $&supply
meas tran kelvin find v(kelvin) at=1n
set kelvinv = $&kelvin
foreach node ctp ctn gtp gtn cfp cfn gfp gfn cmc csp csn
  meas tran t_$node find v(s_$node) at=430n
  meas tran h_$node find v(s_$node) at=470n
end
* boosted gates must read above the supply in their own phase
if t_gtp < supply or t_gtn < supply or h_gfp < supply or h_gfn < supply
  echo "noise: a kept gate is not boosted, so a keeper sits on a wrong node"
  quit 1
end

* hold: beta and Cs at 10 MHz, then the output noise to 10 GHz
* The keepers hold the boosted gates, the boost capacitors and CMC at their transient values with
* 100 kohm (100 Mohm on the islands). At 1 Gohm the leakage at 105 C pulled the flip switches' gates
* from 2.35 V to 1.63 V at fs, 1.62 V, so the switches were half off and their channel noise read
* 88 uV a side. 100 kohm on the 1.6 pF boost capacitor puts the keeper's corner near 1 MHz, below
* the loop's band, the flip switches in triode have almost no gm from their gates, and the keepers
* make no noise. The operating point after .noise checks the gates and the output common mode.
alterparam rkeep=1e5
alterparam rservo=1e5
alterparam hcmc=$&h_cmc
set hgfpv = $&h_gfp
set hgfnv = $&h_gfn
alterparam vcsp=$&h_csp
alterparam vcsn=$&h_csn
reset
alter vclk dc=$vddv
foreach node ctp ctn gtp gtn cfp cfn gfp gfn cmc
  let value = h_$node
  alter vk$node dc=$&value
end
alter vcsref ac=1
ac lin 1 10meg 10meg
let ratio = mag((v(xdut.xopen.botp)-v(xdut.xopen.botn))/(v(outp)-v(outn)))
let farad = mag(i(vcsref))/(2*pi*10e6)
set betav = $&ratio
set csv = $&farad
alter vcsref ac=0
noise v(outp,outn) vbrkp dec 20 1k 10g
let hold = onoise_total
set holdv = $&hold
* the flip switches' gates in the operating point of .noise, against the transient's hold value
op
let gate_drift = abs(v(s_gfp)-$hgfpv)
let gate_drift_n = abs(v(s_gfn)-$hgfnv)
if gate_drift_n > gate_drift
  let gate_drift = gate_drift_n
end
set gatedriftv = $&gate_drift
let outcm = (v(outp)+v(outn))/2
set outcmv = $&outcm
if gate_drift > 0.01
  echo "noise: a flip switch's gate moved by more than 10 mV in the hold operating point"
  quit 1
end
if abs(outcm-v(vcm)) > 0.02
  echo "noise: the output common mode is more than 20 mV from VCM in the hold operating point"
  quit 1
end

* track: the islands' charge, and the voltage across the capacitors, each to 100 GHz
setplot tran1
let island = 1/$betav - 1
set islandv = $&island
alterparam cpratio=$islandv
alterparam vcsp=$&t_csp
alterparam vcsn=$&t_csn
reset
alter vclk dc=0
foreach node ctp ctn gtp gtn cfp cfn gfp gfn cmc
  let value = t_$node
  alter vk$node dc=$&value
end
noise v(charge) vbrkp dec 20 1k 100g
let charge = onoise_total
set chargev = $&charge
noise v(across) vbrkp dec 20 1k 100g
let across = onoise_total

* The kit's nfet reads about 12 % below kT/C in triode, so the track term takes the larger of the
* island charge from .noise and the closed form kT/(beta Cs).
let beta = $betav
let cs_pf = $csv*1e12
let vn_track_raw_uv = across*1e6
let vn_charge_uv = $chargev*1e6
let vn_ktc_uv = sqrt(2*1.380649e-23*$kelvinv/(beta*$csv))*1e6
let vn_track_uv = vn_charge_uv
if vn_ktc_uv > vn_charge_uv
  let vn_track_uv = vn_ktc_uv
end
let vn_hold_uv = $holdv*1e6
let flip_gate_drift_mv = $gatedriftv*1e3
let hold_out_cm_v = $outcmv
print flip_gate_drift_mv
print hold_out_cm_v
let vn_uv = sqrt(vn_track_uv^2+vn_hold_uv^2)
print beta
print cs_pf
print vn_track_raw_uv
print vn_charge_uv
print vn_ktc_uv
print vn_track_uv
print vn_hold_uv
print vn_uv
* batch mode would run the analysis again after this block
quit
.endc
.end
