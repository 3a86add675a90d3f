* flipsw: bootstrapped flip-around switches and the track-phase output short
.subckt flipsw VDD VSS TOPP TOPN OUTP OUTN PH1 PH1B PH2 PH2B

* FLIP SWITCHES
* The bootstrap input sits on the amplifier output, which is the low-impedance side in hold.
* The p-wells are grounded by PH1, which rises only after PH2 has fallen.
xflp VDD VSS OUTP TOPP pwp pwbp pwdp PH2 PH2B PH1 bootsw
xfln VDD VSS OUTN TOPN pwn pwbn pwdn PH2 PH2B PH1 bootsw

* ESTIMATED WIRE LOADS (finding R12)
* The flip switches are the drawn input switch's cell, not yet drawn here. Its extraction in the
* core carries, per switch, about 32 fF on the boosted gate G, 94 fF on the boost capacitor's top
* plate CT, 21 fF on the gate driver's node P and 136 fF on the bottom plate PWB. G, CT and P are
* internal to bootsw, so these lines reach them by their hierarchical names (xflp.g is node G of
* instance xflp). A wrong name would make a new floating node without an error: the noise bench
* reads the boosted gates, which these loads lower, and the noise budget note gives the check.
cwgp xflp.g VSS 32f
cwgn xfln.g VSS 32f
cwctp xflp.ct VSS 94f
cwctn xfln.ct VSS 94f
cwpp xflp.p VSS 21f
cwpn xfln.p VSS 21f
cwpwbp pwbp VSS 136f
cwpwbn pwbn VSS 136f

* OUTPUT SHORT IN TRACK
xshort VDD VSS OUTP OUTN PH1 PH1B shortsw

* WELL DIODES TO THE DEEP N-WELL
* The flip switches are the drawn input switch's cell, so their wells are sized as its own.
xwells pwp pwn pwbp pwbn pwdp pwdn VDD bootsw_wells
.ends flipsw
