kea-hold model: hold settling of the largest held value of the record, from a reset output

.param vdiff=0.6
.include benches/harness.sp

* ONE SIGN IN EVERY HOLD
vinp srcp 0 {vcm+vdiff/2}
vinn srcn 0 {vcm-vdiff/2}

* THREE NORMAL CYCLES, THEN A LONG HOLD
vclk clksrc 0 pwl(0 0 50n 0 50.2n {vdd} 100n {vdd} 100.2n 0 150n 0 150.2n {vdd} 200n {vdd} 200.2n 0
+ 250n 0 250.2n {vdd} 1250n {vdd})
vtrk trksrc 0 0
rtrk trksrc trk 50

xdut vdd vss inp inn outp outn outp outn vcm ibias clk trk kea_hold_break

.save v(outp) v(outn) v(clk) v(xdut.xopen.ph2) v(xdut.xopen.vcmb)
.options reltol=1e-5
.tran 0.02n 1250n 240n

.control
set num_threads=1
op
let settled = v(xdut.xopen.vcmb)
set cmcv = $&settled
alterparam cmcstart=$cmcv
reset
run
wrdata settle.txt v(outp)-v(outn) v(clk) v(xdut.xopen.ph2)
quit
.endc
.end
