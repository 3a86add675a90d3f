* Shared bench harness: supply, bias, VCM, source impedances, loads and the settled start.
* A deck defines its own input (srcp, srcn) and clock (clksrc) sources and instantiates the
* circuit as xdut. kea_hold takes TEST_TRACK and RST_N; the open-loop wrappers take TRK, which
* each of their decks drives through 50 ohm.
.include spice/kea_hold.spice

.param vcm={vdd/2}
* startup sets supplystart=0, tramp, settle=0 and treset after this include
.param supplystart={vdd} tramp=1u settle=1 treset=20n

* SUPPLY AND BIAS
vdd vdd 0 dc {supplystart} pwl(0 {supplystart} {tramp} {vdd})
vss vss 0 0
ibias vdd ibias 10u
vcmsrc vcmsrc 0 dc {vcm*supplystart/vdd} pwl(0 {vcm*supplystart/vdd} {tramp} {vcm})
rcm vcmsrc vcm 100

* SOURCE IMPEDANCES
rinp srcp inp 50
rinn srcn inn 50
rclk clksrc clk 50

* CONTROLLER RESET
* Released before the first CLK edge, or once the supply is up in startup. The decks of kea_hold
* add TEST_TRACK (testsrc) through 50 ohm and the READY load.
vrst rstsrc 0 dc 0 pwl(0 0 {treset} 0 {treset+0.2n} {vdd})
rrst rstsrc rst_n 50

* SAR DAC STAND-IN
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* SETTLED START
* The transient starts with the outputs at VCM and the CMFB node at VCMB, the state that the
* common-mode loop holds, so that no record waits for the loop to start up. The control block
* reads VCMB from an operating point into cmcstart. startup keeps the real power-up (settle=0).
.param cmcstart=0.6
.ic v(outp)={settle*vcm} v(outn)={settle*vcm} v(xdut.xopen.cmc)={settle*cmcstart}

* OPEN HOLD LOOP
* The loop, noise and amp benches break the hold loop between AMPP/AMPN and OUTP/OUTN. This
* wrapper keeps the instance path of kea_hold (xdut.xopen), so every bench probes the same names.
.subckt kea_hold_break VDD VSS INP INN AMPP AMPN OUTP OUTN VCM IBIAS CLK TRK
xopen VDD VSS INP INN AMPP AMPN OUTP OUTN VCM IBIAS CLK TRK kea_hold_open
.ends kea_hold_break
