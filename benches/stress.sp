kea-hold stress: terminal-pair voltages of every 1.8 V device with a full-scale input

.param fsig=4.921875e6 overrange=0
.param amp={overrange ? vdd/2 : 0.3}
.include benches/harness.sp

* INPUT
vinp srcp 0 sin({vcm} {amp} {fsig})
vinn srcn 0 sin({vcm} {-amp} {fsig})

vclk clksrc 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
vtrk trksrc 0 0
rtrk trksrc trk 50

xdut vdd vss inp inn outp outn outp outn vcm ibias clk trk kea_hold_break

* The scan starts at 150 ns, after the first cycle has replaced the boost capacitors' operating-point
* charge, which no clocked circuit ever holds.
.tran 0.05n 450n

.control
set num_threads=1
op
let settled = v(xdut.xopen.vcmb)
set cmcv = $&settled
alterparam cmcstart=$cmcv
reset
run
write stress.raw

* over-range: each input driven rail to rail, printed only
alterparam overrange=1
reset
run
write stress_over.raw
* batch mode would run the analysis again after this block
quit
.endc
.end
