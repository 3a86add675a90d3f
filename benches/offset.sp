kea-hold offset: differential held output with both inputs at VCM

.include benches/harness.sp

* BOTH INPUTS AT VCM
vinp srcp 0 {vcm}
vinn srcn 0 {vcm}

vclk clksrc 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
vtrk trksrc 0 0
rtrk trksrc trk 50

xdut vdd vss inp inn outp outn outp outn vcm ibias clk trk kea_hold_break

.save v(outp) v(outn) v(xdut.xopen.vcmb)
.options reltol=1e-4
.tran 0.1n 600n
.control
set num_threads=1
op
let settled = v(xdut.xopen.vcmb)
set cmcv = $&settled
alterparam cmcstart=$cmcv
reset
run
let held = v(outp)-v(outn)
meas tran offset_v find held at=595n
let offset_mv = offset_v*1e3
print offset_mv
* batch mode would run the analysis again after this block
quit
.endc
.end
