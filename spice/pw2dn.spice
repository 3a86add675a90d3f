* pw2dn: junction from an isolated p-well to its deep n-well
* This is the kit's sky130_fd_pr__model__parasitic__diode_pw2dn with its series resistance left out.
* The kit card gives rs = 900e-12, which ngspice divides by the area in um2, so a 120 um2 well gets
* 7.5e-12 ohm. That node stops every operating point (gmin and source stepping both fail), and
* dropping it changes nothing a reverse-biased junction does. Corner and mismatch parameters are
* the kit's own.
.subckt pw2dn a c area=1 perim=1
dj a c junction area={area} pj={perim}
.model junction d level=3 tlevc=1
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791
+ ik={2.08e-009/1e-12} bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
+ eg=1.17 xti=3.0 tref=30 gap1=0.000473 gap2=1110
.ends pw2dn

* Well diodes of a pair of bootstrapped switches, sized from the drawn p-wells: area (um2) and
* perimeter (um) of PW, PWB and PWD of each half, as the layout scripts print them. The core and the
* flip switches draw the same wells.
.subckt bootsw_wells PWP PWN PWBP PWBN PWDP PWDN DNW
xdpwp PWP DNW pw2dn area=44.30 perim=26.96
xdpwn PWN DNW pw2dn area=44.30 perim=26.96
xdpwbp PWBP DNW pw2dn area=77.38 perim=35.44
xdpwbn PWBN DNW pw2dn area=77.38 perim=35.44
xdpwdp PWDP DNW pw2dn area=21.68 perim=21.16
xdpwdn PWDN DNW pw2dn area=21.68 perim=21.16
.ends bootsw_wells
