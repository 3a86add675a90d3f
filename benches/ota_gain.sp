kea-hold ota_gain: hold amplifier's low-frequency gain in flip-around feedback at three held levels

.param vdiff=0

* SUPPLY, BIAS AND HOLD PHASE
* The bias sources sit at the bias block's operating point, which the corner gives.
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
vpbias pbias 0 {pbias_v}
vpcas pcas 0 {pcas_v}
vnbias nbias 0 {nbias_v}
vncas ncas 0 {ncas_v}
vvbp vbp 0 {vbp_v}
vvcmb vcmb 0 {vcmb_v}
vph1 ph1 0 0

* AMPLIFIER, SENSE GATES JOINED AS IN KEA_HOLD
xota vdd vss inp inn outp outn cmc pbias pcas nbias ncas ph1 xa xb xa xb ota

* FLIP-AROUND FEEDBACK AND LOADS
* Each output reaches the opposite input through a 1 pF MIM, as the sampling capacitor does in
* hold, with an injection source in series. The SAR DAC stand-in loads each output.
vinjp outpf outp dc 0 ac 0.5
vinjn outnf outn dc 0 ac -0.5
xcsp outpf inn sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcsn outnf inp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* SAMPLED CHARGE
* A capacitor alone leaves the inputs without a DC level. A noiseless 1 Tohm keeper from the far
* plate less the held voltage sets it, so that the outputs sit at VCM +- vdiff/2 and the inputs at
* VBP. Its pole lies near 0.1 Hz, well under the reads.
ekp kp 0 vol='v(outpf)-v(vcm)-vdiff/2+v(vbp)'
ekn kn 0 vol='v(outnf)-v(vcm)+vdiff/2+v(vbp)'
rkp kp inn 1e12 noisy=0
rkn kn inp 1e12 noisy=0

* OUTPUT COMMON MODE
* The CMFB's switched capacitors have no DC state, so CMC follows the output common mode directly.
ecmc cmc 0 vol='v(vcmb)+10*((v(outp)+v(outn))/2-v(vcm))'

.control
set num_threads=1
set worst = 1e3
foreach level 0 0.6 -0.6
  alterparam vdiff=$level
  reset
  op
  let held = v(outp)-v(outn)
  let held_error = abs(held-$level)
  let input_cm = (v(inp)+v(inn))/2-v(vbp)
  if held_error > 0.01 or abs(input_cm) > 0.01
    echo "ota_gain: the operating point at $level V holds $&held V with the inputs $&input_cm V off VBP"
    quit 1
  end
  * The gain is read at 10 Hz. Beta is read at 1 MHz, because at 10 Hz the input is so small that
  * the outputs' few aF of coupling to the inputs inside the amplifier would read as beta.
  ac dec 1 10 1e6
  let gain = db(mag((v(outp)-v(outn))/(v(inp)-v(inn))))
  let beta = mag((v(inp)-v(inn))/(v(outpf)-v(outnf)))
  if abs(frequency[0]-10) > 1e-6 or abs(frequency[5]-1e6) > 1e-3
    echo "ota_gain: the .ac grid does not put 10 Hz at index 0 and 1 MHz at index 5"
    quit 1
  end
  let gain_now = gain[0]
  let beta_now = beta[5]
  if $level = 0
    set mid = $&gain_now
    set beta_mid = $&beta_now
  end
  if $level = 0.6
    set up = $&gain_now
  end
  if $level = -0.6
    set down = $&gain_now
  end
  if gain_now < $worst
    set worst = $&gain_now
  end
end
let gain_db_mid = $mid
let gain_db_up = $up
let gain_db_down = $down
let beta_mid = $beta_mid
let gain_db_worst = $worst
print gain_db_mid gain_db_up gain_db_down beta_mid
print gain_db_worst
* batch mode would run the analysis again after this block
quit
.endc
.end
