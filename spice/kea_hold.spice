* kea_hold: differential bootstrapped track-and-hold
.include spice/kea_hold_core.spice
.include spice/flipsw.spice
.include spice/pw2dn.spice

* The controller is the routed netlist of kit cells that the flow writes.
.subckt kea_hold VDD VSS INP INN OUTP OUTN VCM IBIAS CLK RST_N TEST_TRACK READY
xctrl VDD VSS CLK RST_N TEST_TRACK trk READY kea_hold_ctrl
xopen VDD VSS INP INN OUTP OUTN OUTP OUTN VCM IBIAS CLK trk kea_hold_open
.ends kea_hold

* The hold loop is brought out between the amplifier outputs (AMPP, AMPN) and the nets they drive
* (OUTP, OUTN) so that the loop bench can inject at the break. kea_hold joins them.
.subckt kea_hold_open VDD VSS INP INN AMPP AMPN OUTP OUTN VCM IBIAS CLK TRK

* CLOCKS AND BIAS
xclk VDD VSS CLK TRK ph1 ph1b ph1e ph1eb ph2 ph2b phpw clkgen
xbias VDD VSS IBIAS vbp pbias pcas nbias ncas vcmb bias

* SAMPLING CORE
xcore VDD VSS INP INN topp topn botp botn vbp pwp pwn pwbp pwbn pwdp pwdn
+ ph1 ph1b ph1e ph1eb phpw kea_hold_core

* HOLD AMPLIFIER
* BOTP drives the inverting input for OUTP, so the hold loop is negative.
xflip VDD VSS topp topn OUTP OUTN ph1 ph1b ph2 ph2b fpwp fpwn fpwbp fpwbn fpwdp fpwdn flipsw
xota VDD VSS botn botp AMPP AMPN cmc pbias pcas nbias ncas ph1 xa xb xa xb ota
xcmfb VDD VSS OUTP OUTN VCM vcmb cmc ph1 ph1b ph2 ph2b cmfb

* ESTIMATED WIRE LOADS
* The drawn core, flip switches, amplifier and CMFB carry their own plates and wiring. What is left
* is the route between blocks. Metal is taken at 0.1 fF/um. Each 10 fF on an island lowers beta by
* about 0.005 at ff_hot.
* top plates to the flip switches, which sit at the core's edge: 50 um of met2
cwtopp topp VSS 5f
cwtopn topn VSS 5f
* bottom-plate islands to the amplifier's input pins: 60 um of met2
cwbotp botp VSS 6f
cwbotn botn VSS 6f
* outputs, load side: 200 um of met3 to the flip switches, the pins and the CMFB
cwoutp OUTP VSS 21f
cwoutn OUTN VSS 21f
* CMC: the CMFB's capacitors to the amplifier's CMC pin, 100 um
cwcmc cmc VSS 10f
* clocks and VBP from their sources to the core's pins
cwph1 ph1 VSS 10f
cwph1b ph1b VSS 10f
cwph1e ph1e VSS 5f
cwph1eb ph1eb VSS 5f
cwph2 ph2 VSS 15f
cwph2b ph2b VSS 15f
cwphpw phpw VSS 5f
cwvbp vbp VSS 5f

* P-WELL DIODES TO THE DEEP N-WELL
* Magic extracts no pw2dn device, so the diodes of the drawn core and flip switches sit here. The
* flip switches' p-wells are drawn as the input switches' are.
xwells pwp pwn pwbp pwbn pwdp pwdn VDD bootsw_wells
xflipwells fpwp fpwn fpwbp fpwbn fpwdp fpwdn VDD bootsw_wells
.ends kea_hold_open
