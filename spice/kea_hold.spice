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
xflip VDD VSS topp topn OUTP OUTN ph1 ph1b ph2 ph2b flipsw
xota VDD VSS botn botp AMPP AMPN cmc pbias pcas nbias ncas ph1 xa xb xa xb ota
xcmfb VDD VSS OUTP OUTN VCM vcmb cmc ph1 ph1b ph2 ph2b cmfb

* ESTIMATED WIRE LOADS
* The drawn core and the drawn CMFB carry their own plates and wiring. What is left is the route
* between blocks and the wiring inside the amplifier, which is not drawn yet. The amplifier's estimate
* comes from a floorplan sketch (see the noise budget note): the four 6 pF MIM capacitors (55 um squares)
* in a 2 x 2 block beside the output stage, the first stage in a column between that block and the
* core's bottom-plate pins, the CMFB beside the outputs. Metal is taken at 0.1 fF/um, a MIM's
* met3 bottom plate at 12.6 aF/um2 plus 40 aF/um of fringe, and Magic's plate-to-plate fringe of a
* MIM at 0.4 fF/um of perimeter (45 fF on a 28 um square). Each 10 fF on an island lowers beta by
* about 0.005 at ff_hot.
* top plates to the flip switches, which sit at the core's edge: 50 um of met2
cwtopp topp VSS 5f
cwtopn topn VSS 5f
* bottom-plate islands to the pair's gates: 60 um of met2 and the 16-finger gate strap (35 um)
cwbotp botp VSS 10f
cwbotn botn VSS 10f
* outputs, amplifier side: C1/C2's met3 bottom plate (3000 um2 and 220 um of edge, 47 fF) and
* the drains of M15/M17 with 100 um of met3 to the capacitor block (10 fF)
cwampp AMPP VSS 57f
cwampn AMPN VSS 57f
* outputs, load side: 200 um of met3 to the flip switches, the pins and the CMFB
cwoutp OUTP VSS 21f
cwoutn OUTN VSS 21f
* Miller capacitors: Magic's plate-to-plate fringe of a 55 um MIM (220 um of perimeter), and the
* top plate's strap to the nulling resistor (30 um)
cwmilp xota.za AMPP 88f
cwmiln xota.zb AMPN 88f
cwzap xota.za VSS 3f
cwzan xota.zb VSS 3f
* first-stage outputs XA/XB: M9/M13 drains to the gates of M15 (nine fingers) and of the sense
* devices, R1 and the reset switch, 90 um of met1/met2 and two gate straps
cwxa xa VSS 12f
cwxb xb VSS 12f
* folding nodes: the pair's drains to the sinks, the sense devices and the cascode, 50 um
cwfa xota.fa VSS 6f
cwfb xota.fb VSS 6f
* the pair's common source: the tail's 48 fingers and both halves of the pair, 100 um
cwtail xota.tail VSS 10f
* CMC: the CMFB's capacitors to the gates of M17/M18 (nine 18 um fingers each), 100 um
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

* CORE P-WELL DIODES TO THE DEEP N-WELL
* Magic extracts no pw2dn device, so the diodes of the drawn core sit here.
xwells pwp pwn pwbp pwbn pwdp pwdn VDD bootsw_wells
.ends kea_hold_open
