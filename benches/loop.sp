kea-hold loop: hold-loop gain by .ac in hold at three held levels, with the amplifier's own gain

.param vdiff=0 vinj=0 iinj=0 side=-1
.include benches/harness.sp
.include benches/keepers.sp

* DC DIFFERENTIAL INPUT
vinp srcp 0 {vcm+vdiff/2}
vinn srcn 0 {vcm-vdiff/2}
vtrk trksrc 0 0
rtrk trksrc trk 50

* FOUR NORMAL CYCLES, THEN HOLD; THE DC VALUE PUTS EVERY .AC IN HOLD
vclk clksrc 0 dc {vdd} pwl(0 0 50n 0 50.2n {vdd} 100n {vdd} 100.2n 0 150n 0 150.2n {vdd} 200n {vdd}
+ 200.2n 0 250n 0 250.2n {vdd} 300n {vdd} 300.2n 0 350n 0 350.2n {vdd} 400n {vdd} 400.2n 0
+ 450n 0 450.2n {vdd})

* LOOP BREAK, VOLTAGE AND CURRENT INJECTION
* side = -1 injects differentially, +1 in common mode
xdut vdd vss inp inn ampp ampn outp outn vcm ibias clk trk kea_hold_break
vbrkp bp ampp dc 0 ac {vinj}
vbrkn bn ampn dc 0 ac {side*vinj}
vsensep bp outp 0
vsensen bn outn 0
ibrkp 0 bp dc 0 ac {iinj}
ibrkn 0 bn dc 0 ac {side*iinj}

* OUTPUT COMMON MODE IN THE OPERATING POINT
* As in the noise bench, a servo pulls CMC toward its transient value plus 100 times the output
* common mode's error, so that the keepers' error cannot put the outputs at a rail. Here it acts at
* DC only, through 1e12 H, and CMC has no keeper in the .ac runs: the common-mode loop crosses near
* 5 MHz, where 100 kohm on CMC would be part of what the injection measures. With CMC's few hundred
* fF the inductor resonates below 1 Hz, under the lowest frequency of the runs. Off (1e15 ohm) in
* the transient.
.param rservo=1e15 hcmc=0.6
ekcms kcms 0 vol='hcmc+100*((v(outp)+v(outn))/2-v(vcm))'
rkcms kcms kcml {rservo}
lkcms kcml xdut.xopen.cmc 1e12

.control
set num_threads=1
op
let settled = v(xdut.xopen.vcmb)
set cmcv = $&settled
alterparam cmcstart=$cmcv
set worst = 1e3
foreach level 0 0.6 -0.6
  if $level = 0
    set name = mid
  end
  if $level = 0.6
    set name = up
  end
  if $level = -0.6
    set name = down
  end
  alterparam vdiff=$level
  alterparam rkeep=1e15
  alterparam rservo=1e15
  alterparam island_keep=1e3
  alterparam cmc_keep=1
  alterparam vinj=0
  alterparam iinj=0
  alterparam vcsp=0
  alterparam vcsn=0
  reset
  tran 0.05n 470n
  set tran_plot = $curplot
  foreach node ctp ctn gtp gtn cfp cfn gfp gfn cmc csp csn
    meas tran k_$node find v(s_$node) at=470n
  end
  meas tran k_supply find v(vdd) at=470n
  if k_gfp < k_supply or k_gfn < k_supply
    echo "loop: a flip switch gate is not boosted, so a keeper sits on a wrong node"
    quit 1
  end
  set gfpv = $&k_gfp
  set gfnv = $&k_gfn
  if $level = 0
    meas tran s_supply find v(vdd) at=470n
    meas tran s_tail find v(xdut.xopen.xota.tail) at=470n
    let tail = s_supply-s_tail
    set tailv = $&tail
  end

  * The boost capacitors and the boosted gates are kept through 100 kohm, which the noise bench
  * found to hold the flip switches' gates against the leakage at 105 C where 1 Gohm did not. The
  * islands keep 1 Tohm, so that their capacitors and not the keepers set beta down to 1 Hz.
  alterparam rkeep=1e5
  alterparam island_keep=1e7
  alterparam cmc_keep=1e10
  alterparam rservo=1e5
  alterparam hcmc=$&k_cmc
  alterparam vcsp=$&k_csp
  alterparam vcsn=$&k_csn
  foreach injection 1 2 3 4
    if $injection = 1
      set run = dv
      alterparam side=-1
      alterparam vinj=0.5
      alterparam iinj=0
    end
    if $injection = 2
      set run = di
      alterparam side=-1
      alterparam vinj=0
      alterparam iinj=0.5
    end
    if $injection = 3
      set run = cv
      alterparam side=1
      alterparam vinj=0.5
      alterparam iinj=0
    end
    if $injection = 4
      set run = ci
      alterparam side=1
      alterparam vinj=0
      alterparam iinj=0.5
    end
    reset
    setplot $tran_plot
    foreach node ctp ctn gtp gtn cfp cfn gfp gfn cmc
      let value = k_$node
      alter vk$node dc=$&value
    end
    * 20 points a decade from 100 Hz puts 10 MHz at index 100
    ac dec 20 100 1g
    let iabp = 0-i(vbrkp)
    let iabn = 0-i(vbrkn)
    wrdata loop_{$name}_{$run}.txt v(ampp) v(ampn) v(bp) v(bn) iabp iabn i(vsensep) i(vsensen) v(xdut.xopen.topp) v(xdut.xopen.topn) v(xdut.xopen.botp) v(xdut.xopen.botn)
    if $injection = 1
      let tv = -(v(ampp)-v(ampn))/(v(bp)-v(bn))
      let beta = mag((v(xdut.xopen.botp)-v(xdut.xopen.botn))/(v(bp)-v(bn)))
      if abs(frequency[100]-1e7) > 1
        echo "loop: the .ac grid does not put 10 MHz at index 100"
        quit 1
      end
      set voltage_plot = $curplot
    end
    if $injection = 2
      let ti = (i(vbrkp)-i(vbrkn))/(i(vsensep)-i(vsensen))
      let tv = {$voltage_plot}.tv
      let loop = (tv*ti-1)/(tv+ti+2)
      let gain = db(mag(loop[0])/{$voltage_plot}.beta[100])
      if $level = 0
        set mid = $&gain
      end
      if $level = 0.6
        set up = $&gain
      end
      if $level = -0.6
        set down = $&gain
      end
      if gain < $worst
        set worst = $&gain
      end
    end
  end

  * the flip switches' gates and the output common mode in the operating point of the .ac runs
  op
  let gate_drift = abs(v(s_gfp)-$gfpv)
  let gate_drift_n = abs(v(s_gfn)-$gfnv)
  if gate_drift_n > gate_drift
    let gate_drift = gate_drift_n
  end
  let outcm = (v(outp)+v(outn))/2
  let cm_error = abs(outcm-v(vcm))
  echo "held level $level V: flip gate drift $&gate_drift V, output common mode $&outcm V"
  if gate_drift > 0.01
    echo "loop: a flip switch's gate moved by more than 10 mV in the hold operating point"
    quit 1
  end
  if cm_error > 0.02
    echo "loop: the output common mode is more than 20 mV from VCM in the hold operating point"
    quit 1
  end
end

* headroom of the pair's tail source in hold, inputs at VCM
let tail_vsd_v = $tailv
print tail_vsd_v
let gain_db_mid = $mid
let gain_db_up = $up
let gain_db_down = $down
let gain_db_peak = $worst
let held_level_v = 0.6
print gain_db_mid
print gain_db_peak
print gain_db_up
print gain_db_down
print held_level_v
* batch mode would run the analysis again after this block
quit
.endc
.end
