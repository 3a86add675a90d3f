kea-hold ota_cm: loop gain of the hold amplifier's first-stage common-mode loop, in hold

.param vcm={vdd/2} vinj=0 iinj=0

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vcmsrc vcmsrc 0 {vcm}
rcm vcmsrc vcm 100
xbias vdd vss ibias vbp pbias pcas nbias ncas vcmb bias

* HOLD PHASES
* PH1 low keeps the first-stage reset off; PH2 high connects the CMFB refresh capacitors to VCM and VCMB.
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2b 0 0

* AMPLIFIER WITH ITS FIRST-STAGE CM LOOP OPEN
* Both inputs sit at VBP, the DC level of the sampled islands in hold. The sense gates (SENSEA,
* SENSEB) are fed from XA and XB through the break below, as kea_hold_open joins them directly.
xota vdd vss vbp vbp outp outn cmc pbias pcas nbias ncas ph1 xa xb sensea senseb ota
xcmfb vdd vss outp outn vcm vcmb cmc ph1 ph1b ph2 ph2b cmfb

* HOLD LOADS
* Each output drives its flipped sampling capacitor (to the island at VBP), the SAR DAC stand-in and
* the estimated wire loads of kea_hold_open.
xcsp outp vbp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcsn outn vbp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
cwtopp outp vss 25f
cwtopn outn vss 25f
cwoutp outp vss 20f
cwoutn outn vss 20f
cwbotp vbp vss 16f
cwcmc cmc vss 5f

* CMFB DC STATE
* In hold the CMFB node is held by capacitors alone, so it has no DC value. A noiseless 1 Gohm
* servo from the output common mode sets it for the operating point. Its pole lies below 1 kHz,
* far under the crossover read here.
ecmc cmcset 0 vol='v(vcmb)+10*((v(outp)+v(outn))/2-v(vcm))'
rcmc cmcset cmc 1g noisy=0

* BREAK OF THE FOLD CM LOOP, VOLTAGE AND CURRENT INJECTION, BOTH SIDES IN PHASE
vbrka ba xa dc 0 ac {vinj}
vbrkb bb xb dc 0 ac {vinj}
vsensea ba sensea 0
vsenseb bb senseb 0
ibrka 0 ba dc 0 ac {iinj}
ibrkb 0 bb dc 0 ac {iinj}

.control
set num_threads=1
op
let out_cm_error_mv = 1e3*((v(outp)+v(outn))/2-v(vcm))
let xa_v = v(xa)
print out_cm_error_mv
print xa_v

alterparam vinj=1
reset
ac dec 40 1k 3g
let tv = -(v(xa)+v(xb))/(v(ba)+v(bb))
set voltage_plot = $curplot
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 1k 3g
let ti = (i(vbrka)+i(vbrkb))/(i(vsensea)+i(vsenseb))
let tv = {$voltage_plot}.tv
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* The margin is read at the last unity crossing and wrapped to (-180, 180], so a loop that is
* positive feedback at its crossing reads negative.
meas ac fold_cm_fu when loop_db=0 fall=last
meas ac fold_cm_phase find loop_deg at=fold_cm_fu
let fold_cm_pm_deg = fold_cm_phase+180
if fold_cm_pm_deg > 180
  let fold_cm_pm_deg = fold_cm_pm_deg-360
end
if fold_cm_pm_deg <= -180
  let fold_cm_pm_deg = fold_cm_pm_deg+360
end
let fold_cm_fu_mhz = fold_cm_fu/1e6
let fold_cm_gain_db = loop_db[0]
let fold_cm_low_phase_deg = loop_deg[0]
print fold_cm_gain_db
print fold_cm_low_phase_deg
print fold_cm_fu_mhz
print fold_cm_pm_deg
* batch mode would run the analysis again after this block
quit
.endc
.end
