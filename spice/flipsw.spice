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
* Area (um2) and perimeter (um) of each well as the drawn input switch has them, the same cell.
xdwp pwp VDD pw2dn area=44.30 perim=26.96
xdwn pwn VDD pw2dn area=44.30 perim=26.96
xdwbp pwbp VDD pw2dn area=77.38 perim=35.44
xdwbn pwbn VDD pw2dn area=77.38 perim=35.44
xdwdp pwdp VDD pw2dn area=21.68 perim=21.16
xdwdn pwdn VDD pw2dn area=21.68 perim=21.16
.ends flipsw
