kea-hold track: input-switch HD3 across the sampling capacitors, held in track by TEST_TRACK

.param amp=0.3 fsig=4.921875e6
.param tstart=600n tstop={600n+3/fsig+0.2n}
.include benches/harness.sp

* INPUT
vinp srcp 0 sin({vcm} {amp} {fsig})
vinn srcn 0 sin({vcm} {-amp} {fsig})

* TWO NORMAL CYCLES, THEN TEST_TRACK, WHICH THE CONTROLLER PASSES ON WHILE CLK IS LOW
vclk clksrc 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
vtest testsrc 0 pwl(0 0 210n 0 210.5n {vdd})
rtest testsrc test_track 50
cready ready 0 5f

xdut vdd vss inp inn outp outn vcm ibias clk rst_n test_track ready kea_hold

.save v(inp) v(xdut.xopen.topp) v(xdut.xopen.botp) v(xdut.xopen.topn) v(xdut.xopen.botn) v(xdut.xopen.xcore.xswp_g) v(xdut.xopen.vcmb)
.options reltol=1e-4
* A step bound of 0.1 ns reads HD3 -130.86 dBc at tt against -131.00 dBc at 0.05 ns, in 60 % of
* the time.
.tran 0.1n {tstop} {tstart}

.control
set num_threads=1
op
let settled = v(xdut.xopen.vcmb)
set cmcv = $&settled
alterparam cmcstart=$cmcv
reset
run
let drive = v(xdut.xopen.xcore.xswp_g)-v(inp)
let last = length(drive)-1
let gate_drive_start_v = drive[0]
let gate_drive_end_v = drive[last]
print gate_drive_start_v
print gate_drive_end_v
wrdata track.txt v(xdut.xopen.topp)-v(xdut.xopen.botp)-v(xdut.xopen.topn)+v(xdut.xopen.botn)
* batch mode would run the analysis again after this block
quit
.endc
.end
