kea-hold core_track: input-switch HD3 of the drawn core across its sampling capacitors, held in track

.param vcm={vdd/2} amp=0.3 fsig=4.921875e6
.param tstart=600n tstop={600n+3/fsig+0.2n}
.include spice/pw2dn.spice
.include build/netlist/bias.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
xbias vdd vss ibias vbp pbias pcas nbias ncas vcmb bias

* INPUT THROUGH 50 OHM PER SIDE
vinp srcp 0 sin({vcm} {amp} {fsig})
vinn srcn 0 sin({vcm} {-amp} {fsig})
rinp srcp inp 50
rinn srcn inn 50

* CLOCKS THROUGH 50 OHM
* Four hold phases from 50 ns, then track for good. PH1E falls first and PH1 0.4 ns later, PHPW
* rises once the gates are down and falls 1 ns before they come back up.
vph1e ph1e_src 0 pulse({vdd} 0 50n 0.2n 0.2n 50.7n 100n 4)
vph1eb ph1eb_src 0 pulse(0 {vdd} 50n 0.2n 0.2n 50.7n 100n 4)
vph1 ph1_src 0 pulse({vdd} 0 50.4n 0.2n 0.2n 50.4n 100n 4)
vph1b ph1b_src 0 pulse(0 {vdd} 50.4n 0.2n 0.2n 50.4n 100n 4)
vphpw phpw_src 0 pulse(0 {vdd} 51.2n 0.2n 0.2n 48.6n 100n 4)
rph1e ph1e_src ph1e 50
rph1eb ph1eb_src ph1eb 50
rph1 ph1_src ph1 50
rph1b ph1b_src ph1b 50
rphpw phpw_src phpw 50

xdut vdd vss inp inn topp topn botp botn vbp pwp pwn pwbp pwbn pwdp pwdn
+ ph1 ph1b ph1e ph1eb phpw kea_hold_core

* FLIP SWITCH STAND-IN
* The off flip switches' drains and their route load each top plate with about 35 fF.
xflipp topp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xflipn topn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* P-WELL DIODES
xwells pwp pwn pwbp pwbn pwdp pwdn vdd bootsw_wells

.save v(inp) v(topp) v(botp) v(topn) v(botn) v(xdut.xswp.g)
.tran 0.02n {tstop} {tstart}

.control
set num_threads=1
run
let drive = v(xdut.xswp.g)-v(inp)
let last = length(drive)-1
let gate_drive_start_v = drive[0]
let gate_drive_end_v = drive[last]
print gate_drive_start_v
print gate_drive_end_v
wrdata track.txt v(topp)-v(botp)-v(topn)+v(botn)
* batch mode would run the analysis again after this block
quit
.endc
.end
