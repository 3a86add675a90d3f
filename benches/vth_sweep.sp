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
* The gate drive is the boosted one, 0.917 VDD, as the track bench reads it at tt with the
* extracted core (Cboost 1.57 pF against 143 fF on the gate).
xm2 d2 g2 s2 s2 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
vquiet s2 0 {vdd/2}
vboost g2 s2 {0.917*vdd}
vdrain2 d2 s2 0.02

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
