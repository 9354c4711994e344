adc_ramp: power-down release and a 32-step ramp through the whole converter
* ==============================================================================
* adc_ramp.sp  wake, ramp linearity and power-down current
* ==============================================================================
.include bench/stimulus.spice
.include bench/ramp.spice
.include bench/converter.spice

.param trelease = {tclock + ramp_pd_ns*1e-9}
.param tstop    = {trelease + ramp_hold_ns*1e-9 + (ramp_steps + 10)*period}
.csparam tstop    = {tstop}
.csparam trelease = {trelease}
.csparam supply_v = {vdd}

* power-down from the start, released with reset low
vpd      pd_src   0      pwl(0 {vdd} {trelease} {vdd} {trelease+1n} 0)
rpd      pd_src   pd     50
vreset   reset    0      0

* input steps of ramp.spice, 50 ohm a side
rinp     inp_src  vinp   50
rinn     inn_src  vinn   50

.tran 0.1n {tstop} 0 2n

.control
save code7 code6 code5 code4 code3 code2 code1 code0 valid i(vsupply)
run

* supply current in power-down, clock running, after the first periods
let tfrom = trelease - 300n
let ipd = 1
meas tran ipd avg i(vsupply) from=$&tfrom to=$&trelease
if ipd > 0
  echo "adc_ramp: power-down current measure failed"
  quit 1
end
let current = -ipd*1e6
echo "pd_current_ua = $&current"

set wr_singlescale
set wr_vecnames
wrdata ramp.txt code7 code6 code5 code4 code3 code2 code1 code0 valid
quit 0
.endc
.end
