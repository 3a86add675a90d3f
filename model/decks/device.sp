kea-hold model: sampling nfet and capacitors of the drawn core at the switch's quiescent point

* The model bench sets every parameter from the core's netlist and the switch's track run.
.param width=10 length=0.15 fingers=2 vgs=1.65 vq=0.9
.param boost_w=28 boost_l=28 sample_w=22.4 sample_l=22.4

* SWITCH, P-WELL ON THE SOURCE
xm1 d g s s sky130_fd_pr__nfet_01v8 L={length} W={width} nf={fingers}
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
vsource s 0 {vq}
vgate g s {vgs}
vdrain d s 0.02

* CAPACITORS
xboost boost 0 sky130_fd_pr__cap_mim_m3_1 W={boost_w} L={boost_l} MF=1 m=1
vboost boost 0 dc 0 ac 1
xsample sample 0 sky130_fd_pr__cap_mim_m3_1 W={sample_w} L={sample_l} MF=1 m=1
vsample sample 0 dc 0 ac 1

.control
set num_threads=1
op
let r0 = 0.02/abs(i(vdrain))
let vth_q = @m.xm1.msky130_fd_pr__nfet_01v8[vth]
let vgs_q = @vgate[dc]
set vgsq = $&vgs_q
echo "r0_ohm = $&r0"
echo "vth_q = $&vth_q"
destroy all

* Ron a step either side of the quiescent Vgs, for its slope
set vstep = 0.05
echo "vgs_step = $vstep"
let vgs_up = $vgsq + $vstep
alter vgate dc = $&vgs_up
op
let r_up = 0.02/abs(i(vdrain))
echo "r_up_ohm = $&r_up"
destroy all
let vgs_down = $vgsq - $vstep
alter vgate dc = $&vgs_down
op
let r_down = 0.02/abs(i(vdrain))
echo "r_down_ohm = $&r_down"
destroy all
alter vgate dc = $vgsq

let start = 0.3
let step = 0.05
let count = 25
let index = 0
echo "points = $&count"
while index < count
  let vs = start + index*step
  alter vsource dc = $&vs
  op
  let vth = @m.xm1.msky130_fd_pr__nfet_01v8[vth]
  echo "vs_$&index = $&vs"
  echo "vth_$&index = $&vth"
  destroy all
  let index = index + 1
end

ac lin 1 1meg 1meg
let cboost = mag(i(vboost))/(2*pi*1e6)
let csample = mag(i(vsample))/(2*pi*1e6)
echo "cboost_f = $&cboost"
echo "csample_f = $&csample"
quit
.endc
.end
