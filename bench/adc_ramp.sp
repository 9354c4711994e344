adc_ramp: power-down release and a 32-step ramp through the whole converter
* ==============================================================================
* adc_ramp.sp  wake, ramp linearity and power-down current
* ==============================================================================
.include bench/stimulus.spice
.include bench/ramp.spice
.include circuit/subadc.spice
.include circuit/flash.spice
.include circuit/stage1.spice
.include circuit/stage.spice
.include circuit/logic_cosim.inc
.include circuit/alecs.spice

.param period   = {1/clock_hz}
.param tclock   = {clock_delay_ns*1e-9}
.param trelease = {tclock + ramp_pd_ns*1e-9}
.param tstop    = {trelease + ramp_hold_ns*1e-9 + (ramp_steps + 10)*period}
.csparam tstop    = {tstop}
.csparam trelease = {trelease}
.csparam supply_v = {vdd}

* ------------------------------------------------------------------------------
* Supply, references and clock
* ------------------------------------------------------------------------------
vsupply  vdd      0      {vdd}
vcms     vcm_src  0      0.9
vrps     vrp_src  0      1.3
vrns     vrn_src  0      0.5
rcm      vcm_src  vcm    50
rrp      vrp_src  vrefp  50
rrn      vrn_src  vrefn  50

vclk     clk_src  0      pulse(0 {vdd} {tclock} 1n 1n {period/2-1n} {period})
rclk     clk_src  clk    50

* power-down from the start, released with reset low
vpd      pd_src   0      pwl(0 {vdd} {trelease} {vdd} {trelease+1n} 0)
rpd      pd_src   pd     50
vreset   reset    0      0
vtrim3   trim3    0      {vdd}
vtrim2   trim2    0      0
vtrim1   trim1    0      0
vtrim0   trim0    0      0
rtest    itest    0      40k

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
rinp     inp_src  vinp   50
rinn     inn_src  vinn   50

xdut     vinp vinn vrefp vrefn vcm clk pd reset trim0 trim1 trim2 trim3 itest
+        code7 code6 code5 code4 code3 code2 code1 code0 valid vdd 0 alecs

* The step limit is the output delay of the logic in d_cosim, which must
* not be shorter than an analog step.
.tran 0.1n {tstop} 0 2n

* KLU in place of Sparse 1.3 gives the same codes at a third of the CPU
.options klu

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
