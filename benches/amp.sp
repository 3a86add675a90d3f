kea-hold amp: hold amplifier's low-frequency gain at the held output levels, in its own feedback

.param vdiff=0 vinj=0 iinj=0
.include benches/harness.sp
.include benches/keepers.sp

* DC DIFFERENTIAL INPUT
vinp srcp 0 {vcm+vdiff/2}
vinn srcn 0 {vcm-vdiff/2}
vtrk trksrc 0 0
rtrk trksrc trk 50

* FOUR NORMAL CYCLES, THEN HOLD
vclk clksrc 0 dc {vdd} pwl(0 0 50n 0 50.2n {vdd} 100n {vdd} 100.2n 0 150n 0 150.2n {vdd} 200n {vdd}
+ 200.2n 0 250n 0 250.2n {vdd} 300n {vdd} 300.2n 0 350n 0 350.2n {vdd} 400n {vdd} 400.2n 0
+ 450n 0 450.2n {vdd})

* LOOP BREAK, VOLTAGE AND CURRENT INJECTION
xdut vdd vss inp inn ampp ampn outp outn vcm ibias clk trk kea_hold_break
vbrkp bp ampp dc 0 ac {vinj}
vbrkn bn ampn dc 0 ac {-vinj}
vsensep bp outp 0
vsensen bn outn 0
ibrkp 0 bp dc 0 ac {iinj}
ibrkn 0 bn dc 0 ac {-iinj}

.control
set num_threads=1
op
let settled = v(xdut.xopen.vcmb)
set cmcv = $&settled
alterparam cmcstart=$cmcv
reset
set worst = 1e3
foreach level 0 0.6 -0.6
  alterparam vdiff=$level
  alterparam rkeep=1e15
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
    echo "amp: a flip switch gate is not boosted, so a keeper sits on a wrong node"
    quit 1
  end
  if $level = 0
    meas tran s_supply find v(vdd) at=470n
    meas tran s_tail find v(xdut.xopen.xota.tail) at=470n
    let tail = s_supply-s_tail
    set tailv = $&tail
  end

  * voltage injection, then current injection. 100 Hz reads the gain, because it lies below the
  * amplifier's first pole and above the corner of the islands' leakage at ff_hot; 10 MHz reads beta.
  alterparam rkeep=1e9
  alterparam vinj=0.5
  alterparam vcsp=$&k_csp
  alterparam vcsn=$&k_csn
  reset
  foreach node ctp ctn gtp gtn cfp cfn gfp gfn cmc
    let value = k_$node
    alter vk$node dc=$&value
  end
  ac dec 1 100 10meg
  let tv = -(v(ampp)-v(ampn))/(v(bp)-v(bn))
  let beta = mag((v(xdut.xopen.botp)-v(xdut.xopen.botn))/(v(bp)-v(bn)))
  set voltage_plot = $curplot
  alterparam vinj=0
  alterparam iinj=0.5
  reset
  setplot $tran_plot
  foreach node ctp ctn gtp gtn cfp cfn gfp gfn cmc
    let value = k_$node
    alter vk$node dc=$&value
  end
  ac dec 1 100 10meg
  let ti = (i(vbrkp)-i(vbrkn))/(i(vsensep)-i(vsensen))
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti-1)/(tv+ti+2)
  let gain = db(mag(loop[0])/{$voltage_plot}.beta[5])
  echo "held level $level V"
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
let gain_db_mid = $mid
* headroom of the pair's tail source in hold, inputs at VCM
let tail_vsd_v = $tailv
print tail_vsd_v
let gain_db_peak = $worst
let gain_db_up = $up
let gain_db_down = $down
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
