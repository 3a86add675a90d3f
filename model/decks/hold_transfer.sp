kea-hold model: held output against a DC input, read 45 ns into the fourth hold

.param level=0
.include benches/harness.sp

* INPUT, ONE SIDE UP AND ONE DOWN
vinp srcp 0 {vcm+level}
vinn srcn 0 {vcm-level}

vclk clksrc 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
vtrk trksrc 0 0
rtrk trksrc trk 50

xdut vdd vss inp inn outp outn outp outn vcm ibias clk trk kea_hold_break

.save v(inp) v(inn) v(outp) v(outn) v(xdut.xopen.vcmb)
* The held values must resolve a cubic of a few microvolts, as the tran pieces of the model bench.
* meas keeps seven digits, 0.1 uV at 0.6 V.
.options reltol=1e-6 vntol=1e-9
.tran 0.1n 396n

.control
set num_threads=1
op
let settled = v(xdut.xopen.vcmb)
set cmcv = $&settled
alterparam cmcstart=$cmcv

set index = 0
echo "levels = 9"
foreach level -0.3 -0.225 -0.15 -0.075 0 0.075 0.15 0.225 0.3
  alterparam level=$level
  reset
  run
  let input_diff = v(inp)-v(inn)
  let held_diff = v(outp)-v(outn)
  meas tran input_at find input_diff at=395n
  meas tran held_at find held_diff at=395n
  let input_$index = input_at
  let held_$index = held_at
  print input_$index
  print held_$index
  let next = $index + 1
  set index = $&next
  destroy all
end
quit
.endc
.end
