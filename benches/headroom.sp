kea-hold headroom: saturation margin of the biased devices in hold, outputs held at VCM +- 0.3 V

.param vdiff=0.6
.include benches/harness.sp

* DC INPUT, SAMPLED AT 0.6 V DIFFERENTIAL
vinp srcp 0 {vcm+vdiff/2}
vinn srcn 0 {vcm-vdiff/2}
vtrk trksrc 0 0
rtrk trksrc trk 50

* THREE CYCLES, READ 40 NS INTO THE THIRD HOLD
vclk clksrc 0 dc 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)

* hold loop closed as in kea_hold
xdut vdd vss inp inn outp outn outp outn vcm ibias clk trk kea_hold_break

.save v(outp) v(outn) v(vcm) v(xdut.xopen.vcmb) v(xdut.xopen.pcas) v(xdut.xopen.ncas)

.control
set num_threads=1
op
let settled = v(xdut.xopen.vcmb)
set cmcv = $&settled
alterparam cmcstart=$cmcv
reset
tran 0.05n 290n
let last = length(time)-1
let held_p_v = v(outp)[last]-v(vcm)[last]
let held_n_v = v(outn)[last]-v(vcm)[last]
let pcas_v = v(xdut.xopen.pcas)[last]
let ncas_v = v(xdut.xopen.ncas)[last]
print held_p_v held_n_v pcas_v ncas_v
* altshow names every instance in full, where the column listing cuts names at 21 characters
set altshow
show m : vds vgs vth vdsat id > headroom_show.txt
* batch mode would run the analysis again after this block
quit
.endc
.end
