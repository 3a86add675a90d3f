kea-hold loop: hold-loop gain by voltage and current injection at the amplifier outputs

* mode 0 and 1 inject differentially, 2 and 3 in common mode; even modes are voltage injection
.param mode=0
.param vtone=0.3m itone=0.3u
.param vside={mode==0 || mode==2 ? vtone : 0}
.param iside={mode==1 || mode==3 ? itone : 0}
.param other={mode < 2 ? -1 : 1}
.include benches/harness.sp

vinp srcp 0 {vcm}
vinn srcn 0 {vcm}

* FOUR NORMAL CYCLES, THEN HOLD TO THE END
vclk clksrc 0 pwl(0 0 50n 0 50.2n {vdd} 100n {vdd} 100.2n 0 150n 0 150.2n {vdd} 200n {vdd} 200.2n 0
+ 250n 0 250.2n {vdd} 300n {vdd} 300.2n 0 350n 0 350.2n {vdd} 400n {vdd} 400.2n 0 450n 0 450.2n {vdd})
vtrk trksrc 0 0
rtrk trksrc trk 50

xdut vdd vss inp inn ampp ampn outp outn vcm ibias clk trk kea_hold_break

* INJECTION AT THE BREAK
* Twelve tones on a 2 MHz grid, coherent with the 0.5 us window that the figures read.
.func tones() {sin(2*pi*2e6*time)+sin(2*pi*4e6*time)+sin(2*pi*10e6*time)+sin(2*pi*20e6*time)
+ +sin(2*pi*30e6*time)+sin(2*pi*50e6*time)+sin(2*pi*70e6*time)+sin(2*pi*100e6*time)
+ +sin(2*pi*150e6*time)+sin(2*pi*200e6*time)+sin(2*pi*300e6*time)+sin(2*pi*500e6*time)}
vmeasp ampp ap 0
vmeasn ampn an 0
binjp bp ap v={vside*tones()}
binjn bn an v={other*vside*tones()}
vsensep bp outp 0
vsensen bn outn 0
bcurp 0 bp i={iside*tones()}
bcurn 0 bn i={other*iside*tones()}

.save v(ampp) v(ampn) v(bp) v(bn) i(vmeasp) i(vmeasn) i(vsensep) i(vsensen) v(xdut.xopen.vcmb)
+ v(xdut.xopen.topp) v(xdut.xopen.topn) v(xdut.xopen.botp) v(xdut.xopen.botn)
.tran 0.05n 1.26u

.control
set num_threads=1
op
let settled = v(xdut.xopen.vcmb)
set cmcv = $&settled
alterparam cmcstart=$cmcv
reset
run
wrdata loop_dv.txt v(ampp) v(ampn) v(bp) v(bn) i(vmeasp) i(vmeasn) i(vsensep) i(vsensen) v(xdut.xopen.topp) v(xdut.xopen.topn) v(xdut.xopen.botp) v(xdut.xopen.botn)
alterparam mode=1
reset
run
wrdata loop_di.txt v(ampp) v(ampn) v(bp) v(bn) i(vmeasp) i(vmeasn) i(vsensep) i(vsensen) v(xdut.xopen.topp) v(xdut.xopen.topn) v(xdut.xopen.botp) v(xdut.xopen.botn)
alterparam mode=2
reset
run
wrdata loop_cv.txt v(ampp) v(ampn) v(bp) v(bn) i(vmeasp) i(vmeasn) i(vsensep) i(vsensen) v(xdut.xopen.topp) v(xdut.xopen.topn) v(xdut.xopen.botp) v(xdut.xopen.botn)
alterparam mode=3
reset
run
wrdata loop_ci.txt v(ampp) v(ampn) v(bp) v(bn) i(vmeasp) i(vmeasn) i(vsensep) i(vsensen) v(xdut.xopen.topp) v(xdut.xopen.topn) v(xdut.xopen.botp) v(xdut.xopen.botn)
* batch mode would run the analysis again after this block
quit
.endc
.end
