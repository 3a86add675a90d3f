kea-hold long_track: gate drive left after a long forced track and after CLK stopped high

.param ttrack=500u thold=10m mode=0
.include benches/harness.sp

* INPUT
* DC at the top of the range, where the drain of a boost capacitor ends nearest the threshold
vinp srcp 0 dc {vcm+0.3}
vinn srcn 0 dc {vcm-0.3}

* TWO NORMAL CYCLES, THEN THE CLOCK STOPS
* Mode 0 stops CLK low with TRK high, which is forced track with a stopped clock. In forced track
* clkgen holds every phase static whether CLK runs or not, so the bench does not run the clock.
* Mode 1 stops CLK high in hold.
vclk clksrc 0 pwl(0 0 50n 0 50.2n {vdd} 100n {vdd} 100.2n 0 150n 0 150.2n {vdd} 200n {vdd}
+ 200.2n {mode*vdd} 1 {mode*vdd})
vtrk trksrc 0 pwl(0 0 210n 0 210.5n {(1-mode)*vdd})
rtrk trksrc trk 50

xdut vdd vss inp inn outp outn outp outn vcm ibias clk trk kea_hold_break

* ON-RESISTANCE REPLICA
* A copy of the sampling nfet with its p-well on its source, read at the drive that the run leaves
xreplica rd rg rs rs sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2
+ ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29'
+ pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'
vrs rs 0 {vcm}
vrg rg rs 1
vrd rd rs 0.02

.save v(inp) v(outp) v(outn) v(xdut.xopen.xcore.xswp_g) v(xdut.xopen.xflip.xflp_g) v(xdut.xopen.vcmb) i(vrd)
.tran 0.1n {300n+ttrack+mode*(thold-ttrack)} 0 {(ttrack+mode*(thold-ttrack))/200}

.control
set num_threads=1
op
let settled = v(xdut.xopen.vcmb)
set cmcv = $&settled
alterparam cmcstart=$cmcv

* FORCED TRACK
reset
run
let drive = v(xdut.xopen.xcore.xswp_g)-v(inp)
meas tran track_drive_start_v find drive at=300n
let track_drive_v = drive[length(drive)-1]
print track_drive_start_v track_drive_v
set drive_start = $&track_drive_start_v
set drive_end = $&track_drive_v

* CLK STOPPED HIGH
alterparam mode=1
reset
run
let flip = v(xdut.xopen.xflip.xflp_g)-v(outp)
let held = v(outp)-v(outn)
* the hold that the clock stops in begins at 150 ns
meas tran hold_flip_drive_start_v find flip at=190n
meas tran held_start find held at=190n
let hold_flip_drive_v = flip[length(flip)-1]
let held_end = held[length(held)-1]
let hold_change_uv = abs(held_end-held_start)*1e6
print hold_flip_drive_start_v hold_flip_drive_v hold_change_uv

* ON-RESISTANCE AT THE START AND THE END OF FORCED TRACK
alter vrg dc = $drive_start
op
let r0_start = 0.02/abs(i(vrd))
set resistance_start = $&r0_start
alter vrg dc = $drive_end
op
let track_r0_ohm = 0.02/abs(i(vrd))
let track_r0_start_ohm = $resistance_start
let track_hd3_rise_db = 20*log10(track_r0_ohm/$resistance_start)
print track_r0_start_ohm track_r0_ohm track_hd3_rise_db
* batch mode would run the analysis again after this block
quit
.endc
.end
