* flipsw: bootstrapped flip-around switches and the track-phase output short
.subckt flipsw VDD VSS TOPP TOPN OUTP OUTN PH1 PH1B PH2 PH2B

* FLIP SWITCHES
* The bootstrap input sits on the amplifier output, which is the low-impedance side in hold.
* The p-wells are grounded by PH1, which rises only after PH2 has fallen.
xflp VDD VSS OUTP TOPP pwp pwbp pwdp PH2 PH2B PH1 bootsw
xfln VDD VSS OUTN TOPN pwn pwbn pwdn PH2 PH2B PH1 bootsw

* OUTPUT SHORT IN TRACK
xshort VDD VSS OUTP OUTN PH1 PH1B shortsw

* WELL DIODES TO THE DEEP N-WELL
* The flip switches are the drawn input switch's cell, so their wells are sized as its own.
xwells pwp pwn pwbp pwbn pwdp pwdn VDD bootsw_wells
.ends flipsw
