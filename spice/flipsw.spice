* flipsw: bootstrapped flip-around switches and the track-phase output short (the drawn hold switches)
.subckt flipsw VDD VSS TOPP TOPN OUTP OUTN PH1 PH1B PH2 PH2B PWP PWN PWBP PWBN PWDP PWDN

* FLIP SWITCHES
* The bootstrap input sits on the amplifier output, which is the low-impedance side in hold.
* The p-wells are grounded by PH1, which rises only after PH2 has fallen. All six p-wells are
* ports, so that their diodes to the deep n-well can sit one level up.
xflp VDD VSS OUTP TOPP PWP PWBP PWDP PH2 PH2B PH1 bootsw
xfln VDD VSS OUTN TOPN PWN PWBN PWDN PH2 PH2B PH1 bootsw

* OUTPUT SHORT IN TRACK
xshort VDD VSS OUTP OUTN PH1 PH1B shortsw
.ends flipsw
