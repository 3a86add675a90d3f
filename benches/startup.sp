kea-hold startup: output common mode after a supply ramp with the clock running

.param tstop=3u
.include benches/harness.sp
* power-up from zero, no settled start, RST_N released 100 ns after the supply is up
.param supplystart=0 tramp=1u settle=0 treset=1.1u

* INPUTS AT VCM, RAMPED WITH THE SUPPLY
vinp srcp 0 pwl(0 0 {tramp} {vcm})
vinn srcn 0 pwl(0 0 {tramp} {vcm})

vclk clksrc 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
vtest testsrc 0 0
rtest testsrc test_track 50
cready ready 0 5f

xdut vdd vss inp inn outp outn vcm ibias clk rst_n test_track ready kea_hold

.save v(outp) v(outn) v(vcm) v(ready) v(vdd)
* A step bound of 0.5 ns reads the same settle_us and ready_us at tt as 0.1 ns (0.395 and
* 1.9008 us) with a quarter of the time steps: the controller makes each step costly.
.tran 0.5n {tstop}

.control
set num_threads=1
run
* the output common mode read at the end of every hold, as the converter reads it
let error = abs((v(outp)+v(outn))/2-v(vcm))
let cycle = 0
let last_bad = -1
let cycles = 29
while cycle < cycles
  let at = 50n+cycle*100n+45n
  meas tran cm_error find error at=$&at
  if cm_error > 0.01
    let last_bad = cycle
  end
  let cycle = cycle+1
end
let settled_at = 50n+(last_bad+1)*100n+45n
let settle_us = (settled_at-1u)*1e6
if settle_us < 0
  let settle_us = 0
end
* A start-up slower than the record is left unmeasured, which fails the row.
if last_bad = cycles-1
  echo "startup: the common mode had not settled when the run ended"
else
  print settle_us
end

* READY from the supply reaching its value, and its lead over the settled common mode
let half = v(vdd)[length(v(vdd))-1]/2
meas tran ready_at when v(ready)=$&half rise=1
let ready_us = (ready_at-1u)*1e6
print ready_us
if last_bad < cycles-1
  let ready_margin_us = ready_us-settle_us
  print ready_margin_us
end
* batch mode would run the analysis again after this block
quit
.endc
.end
