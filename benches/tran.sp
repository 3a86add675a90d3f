kea-hold tran: held output spectrum at 10 MS/s on a coherent 128-sample record

.param fin=4.921875e6
.param npoints=128 fsample=10e6 skip=4
.param fbin={2*floor(fin*npoints/fsample/2)+1}
.param fsig={fbin*fsample/npoints}
.param amp=0.3
* A record can be run in pieces: cycles periods each, the input advanced by phase degrees.
.param cycles={npoints} phase=0
.param tstop={(skip+cycles+0.5)*100n+50n}
.include benches/harness.sp

* INPUT
vinp srcp 0 sin({vcm} {amp} {fsig} 0 0 {phase})
vinn srcn 0 sin({vcm} {-amp} {fsig} 0 0 {phase})

* CLOCK, HIGH MEANS HOLD
vclk clksrc 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
vtrk trksrc 0 0
rtrk trksrc trk 50

* INPUT FREQUENCY AFTER SNAPPING, PRINTED WITH THE FIGURES
vfin finref 0 {fsig}
rfin finref 0 1meg

* The controller is left out, with TRK held low as it holds it after reset: with its 548
* transistors a run took over 72 minutes of one core instead of 12 (see the controller note).
xdut vdd vss inp inn outp outn outp outn vcm ibias clk trk kea_hold_break

.save v(finref) v(vdd) v(srcp) v(srcn) v(inp) v(inn) v(outp) v(outn) v(clk) v(xdut.xopen.ph1e) i(vdd) v(xdut.xopen.vcmb)
* At looser tolerances the solver's own error, mostly a third harmonic, sets the SFDR (see the
* note "Convergence of the transient benches").
.options reltol=1e-5
.tran 0.1n {tstop}

.control
set num_threads=1
op
let settled = v(xdut.xopen.vcmb)
set cmcv = $&settled
alterparam cmcstart=$cmcv
reset
run
* supply power over the 128 recorded periods
let tend = time[length(time)-1]-50n
meas tran supply_a avg i(vdd) from=450n to=$&tend
meas tran supply_v avg v(vdd) from=450n to=$&tend
let power_mw = -supply_a*supply_v*1e3
print power_mw
let fin_hz = v(finref)[0]
print fin_hz
* input kick at the pins through the 50 ohm sources, in track (CLK low) and in hold
let pin_step = max(abs(v(inp)-v(srcp)), abs(v(inn)-v(srcn)))
let clk_low = v(clk) lt v(vdd)/2
let track_step = pin_step*clk_low
let hold_step = pin_step*(1-clk_low)
meas tran kick_v max track_step from=450n to=$&tend
meas tran hold_kick_v max hold_step from=450n to=$&tend
let kick_mv = kick_v*1e3
let kick_ma = kick_v/50*1e3
let hold_kick_mv = hold_kick_v*1e3
print kick_mv
print kick_ma
print hold_kick_mv
wrdata tran.txt v(inp)-v(inn) v(outp)-v(outn) v(clk) v(xdut.xopen.ph1e)
* batch mode would run the analysis again after this block
quit
.endc
.end
