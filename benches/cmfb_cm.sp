kea-hold cmfb_cm: common-mode error of the CMFB alone, outputs held at VCM and VCM +- 0.3 V

* VCMB sits within 60 mV of the bias block's (0.645, 0.563 and 0.796 V at tt, ss_hot and ff_cold).
.param vcm={vdd/2} vcmb={vcm-0.25} vdiff=0

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 {vcm}
vvcmb vcmb 0 {vcmb}

* PHASES
* Track (PH1) from 1 ns, hold (PH2) from 51 ns, 2 ns apart at both ends and 0.2 ns edges, as the
* clock generator gives them. The complements switch with their phases.
vph1 ph1 0 pulse(0 {vdd} 1n 0.2n 0.2n 47.8n 100n)
vph1b ph1b 0 pulse({vdd} 0 1n 0.2n 0.2n 47.8n 100n)
vph2 ph2 0 pulse(0 {vdd} 51n 0.2n 0.2n 47.8n 100n)
vph2b ph2b 0 pulse({vdd} 0 51n 0.2n 0.2n 47.8n 100n)

* OUTPUTS
* In track the output short holds both outputs at their common mode. In hold they move to
* VCM +- vdiff/2 within 5 ns and stay there, as the settled amplifier holds them.
voutp outp 0 pulse({vcm} {vcm+vdiff/2} 51.2n 5n 0.2n 46.8n 100n)
voutn outn 0 pulse({vcm} {vcm-vdiff/2} 51.2n 5n 0.2n 46.8n 100n)

xdut vdd vss outp outn vcm vcmb cmc ph1 ph1b ph2 ph2b cmfb

* CMC LOAD
* The gates of the output stage's pfets M17 and M18 as the amplifier draws them, with their drains
* on the outputs.
xm17 outp cmc vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=163.8 nf=9 ad=15.2 as=18.2 pd=185 ps=222
xm18 outn cmc vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=163.8 nf=9 ad=15.2 as=18.2 pd=185 ps=222

* The loop's state with no error: CMC at VCMB.
.ic v(cmc)={vcmb}

.save v(cmc) v(vcmb)

.control
set num_threads=1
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
  reset
  tran 0.1n 4u

  * CMC at the end of the last two holds, against VCMB; the outputs' common mode is VCM
  meas tran cmc_last find v(cmc) at=3.997u
  meas tran cmc_before find v(cmc) at=3.897u
  meas tran reference find v(vcmb) at=3.997u
  let error_mv = 1e3*(cmc_last-reference)
  let change_uv = 1e6*(cmc_last-cmc_before)
  echo "cm_error_{$name}_mv = $&error_mv"
  echo "cm_change_{$name}_uv = $&change_uv"
  set {$name}_mv = $&error_mv
end

* CMC's movement with the held differential level, and the worst error of the three
let mid = $mid_mv
let up = $up_mv
let down = $down_mv
let cm_level_mv = abs(up-mid)
if abs(down-mid) > cm_level_mv
  let cm_level_mv = abs(down-mid)
end
let cm_error_mv = abs(mid)
if abs(up) > cm_error_mv
  let cm_error_mv = abs(up)
end
if abs(down) > cm_error_mv
  let cm_error_mv = abs(down)
end
print cm_level_mv
print cm_error_mv
* batch mode would run the analysis again after this block
quit
.endc
.end
