kea-hold step: hold settling 40 ns after the CLK rising edge, full-scale and small steps

.param vdiff=0.6
.param tlong=1u
.include benches/harness.sp

* INPUT CHANGING SIGN IN EVERY TRACK PHASE
* Each hold follows one of the other sign, so a held value that leaks into the next hold shows up.
vinp srcp 0 pulse({vcm-vdiff/2} {vcm+vdiff/2} 10n 1n 1n 99n 200n)
vinn srcn 0 pulse({vcm+vdiff/2} {vcm-vdiff/2} 10n 1n 1n 99n 200n)

* FOUR NORMAL CYCLES, THEN A LONG HOLD, READ AT 40 NS AND AT ITS END
vclk clksrc 0 pwl(0 0 50n 0 50.2n {vdd} 100n {vdd} 100.2n 0 150n 0 150.2n {vdd} 200n {vdd} 200.2n 0
+ 250n 0 250.2n {vdd} 300n {vdd} 300.2n 0 350n 0 350.2n {vdd} 400n {vdd} 400.2n 0
+ 450n 0 450.2n {vdd} {450n+tlong} {vdd})
vtrk trksrc 0 0
rtrk trksrc trk 50

xdut vdd vss inp inn outp outn outp outn vcm ibias clk trk kea_hold_break

.save v(vdd) v(outp) v(outn) v(clk) v(xdut.xopen.ph2) v(xdut.xopen.vcmb)
.options reltol=1e-5
.tran 0.1n {450n+tlong}

.control
set num_threads=1
op
let settled = v(xdut.xopen.vcmb)
set cmcv = $&settled
alterparam cmcstart=$cmcv
reset
run
let half = v(vdd)[0]/2
meas tran clk_edge when v(clk)=$&half rise=5
meas tran ph2_edge when v(xdut.xopen.ph2)=$&half rise=5
let clk_to_ph2_ns = (ph2_edge-clk_edge)*1e9
print clk_to_ph2_ns
let t40 = clk_edge+40e-9
set at40 = $&t40
let tend = clk_edge+1e-6-5e-9
set atend = $&tend
let held = v(outp)-v(outn)
meas tran early find held at=$at40
meas tran final find held at=$atend
let settle_error_pct = 100*abs(early-final)/0.6
let held_v = final
print settle_error_pct
print held_v
* residue of the previous sample when this hold starts: the differential output at the CLK edge
* (the end of the track phase, whose output short should have cleared it) over the value that the
* previous hold held at its CLK falling edge, which has the other sign
meas tran clk_fall when v(clk)=$&half fall=4
let tprev = clk_fall-0.2e-9
set atprev = $&tprev
set atstart = $&clk_edge
meas tran prev_held find held at=$atprev
meas tran start_out find held at=$atstart
let residue_pct = 100*start_out/prev_held
print residue_pct
wrdata step.txt v(outp)-v(outn) v(clk)

* small step, same sampling edges
alterparam vdiff=0.02
reset
run
let held = v(outp)-v(outn)
meas tran early_small find held at=$at40
meas tran final_small find held at=$atend
let settle_small_pct = 100*abs(early_small-final_small)/0.02
print settle_small_pct
* batch mode would run the analysis again after this block
quit
.endc
.end
