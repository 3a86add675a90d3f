kea-hold model: gate drive of the sampling switch at the end of track, against its input

.param level=0 move=0
.include benches/harness.sp

* INPUT
* One side up and one down, held from the start or moved 10 ns into the last track phase.
vinp srcp 0 pwl(0 {vcm+level} 410n {vcm+level} 411n {vcm+level+move})
vinn srcn 0 pwl(0 {vcm-level} 410n {vcm-level} 411n {vcm-level-move})

vclk clksrc 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
vtrk trksrc 0 0
rtrk trksrc trk 50

xdut vdd vss inp inn outp outn outp outn vcm ibias clk trk kea_hold_break

.save v(inp) v(xdut.xopen.xcore.xswp_g) v(xdut.xopen.vcmb)
* Converged at 1e-5: at tt the curvature read 0.04184, 0.04140 and 0.04143 /V at reltol 1e-4,
* 1e-5 and 1e-6, and the turn-on share 0.04845, 0.04853 and 0.04856 (see the model note).
.options reltol=1e-5
.tran 0.1n 450n

.control
set num_threads=1
op
let settled = v(xdut.xopen.vcmb)
set cmcv = $&settled
alterparam cmcstart=$cmcv

* read 0.5 ns before the fifth CLK rising edge, at the end of the fourth track phase
set index = 0
echo "points = 7"
foreach level -0.3 -0.2 -0.1 0 0.1 0.2 0.3
  alterparam level=$level
  reset
  run
  meas tran vin_at find v(inp) at=449.5n
  meas tran vgate_at find v(xdut.xopen.xcore.xswp_g) at=449.5n
  echo "vin_$index = $&vin_at"
  echo "vgate_$index = $&vgate_at"
  let next = $index + 1
  set index = $&next
  destroy all
end

set index = 0
echo "moves = 4"
alterparam level=0
foreach move -0.2 -0.1 0.1 0.2
  alterparam move=$move
  reset
  run
  meas tran vin_at find v(inp) at=449.5n
  meas tran vgate_at find v(xdut.xopen.xcore.xswp_g) at=449.5n
  echo "moved_vin_$index = $&vin_at"
  echo "moved_vgate_$index = $&vgate_at"
  let next = $index + 1
  set index = $&next
  destroy all
end
quit
.endc
.end
