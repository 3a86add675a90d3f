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
alterparam rkeep=1e9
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
