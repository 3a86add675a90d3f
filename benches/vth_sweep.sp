Vth of nfet_01v8 against source voltage, bulk at 0

* SWEPT DEVICE, sized as the sampling switch in bootsw
xm1 d g s 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'

* BIAS
* The gate rides 1.2 V above the source with 20 mV across the channel, so the device is read as a closed switch
vsource s 0 0
vgate g s 1.2
vdrain d s 0.02

* SWITCH AT ITS QUIESCENT POINT, BULK ON SOURCE
* The gate drive is set to the one that the whole circuit below gives at VCM.
xm2 d2 g2 s2 s2 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
vquiet s2 0 {vdd/2}
vboost g2 s2 dc 1.65
vdrain2 d2 s2 0.02

* WHOLE CIRCUIT IN NORMAL OPERATION
* The gate drive at the end of the second track phase, at three input levels, gives the share k
* of Eq. 14 as its slope against the input and the quiescent drive for R0.
.param level=0
.include benches/harness.sp
vinp srcp 0 {vcm+level}
vinn srcn 0 {vcm-level}
vclk clksrc 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
vtrk trksrc 0 0
rtrk trksrc trk 50
xdut vdd vss inp inn outp outn outp outn vcm ibias clk trk kea_hold_break
.save v(inp) v(xdut.xopen.xcore.xswp_g) v(xdut.xopen.vcmb) v(s2) i(vdrain2)
.options reltol=1e-5

.control
set num_threads=1
echo "w_um = 10"
echo "l_um = 0.15"
echo "nf = 2"
echo "vds = 0.02"
echo "vgs = 1.2"
let start = 0.3
let step = 0.05
let count = 25
let index = 0
echo "points = $&count"
op
let settled = v(xdut.xopen.vcmb)
set cmcv = $&settled
alterparam cmcstart=$cmcv
destroy all
echo "drive_points = 3"
set index = 0
foreach level -0.1 0 0.1
  alterparam level=$level
  reset
  tran 0.1n 250n
  meas tran vin_at find v(inp) at=249.5n
  meas tran vgate_at find v(xdut.xopen.xcore.xswp_g) at=249.5n
  let drive = vgate_at-vin_at
  echo "drive_vin_$index = $&vin_at"
  echo "drive_vgate_$index = $&vgate_at"
  if $level = 0
    set vgsq = $&drive
  end
  let next = $index + 1
  set index = $&next
  destroy all
end
alterparam level=0
reset
alter vboost dc = $vgsq
op
let r0 = 0.02/abs(i(vdrain2))
echo "r0_ohm = $&r0"
let vq = v(s2)
echo "vq = $&vq"
destroy all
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
* batch mode would run the analysis again after this block
quit
.endc

.end
