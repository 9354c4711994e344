adc_sine: whole converter converting a -1 dBFS sine at 31/64 fs
* ==============================================================================
* adc_sine.sp  sine record of the whole converter
* ==============================================================================
.include bench/stimulus.spice
.include circuit/subadc.spice
.include circuit/flash.spice
.include circuit/stage1.spice
.include circuit/stage.spice
.include circuit/logic_cosim.inc
.include circuit/alecs.spice

.param period  = {1/clock_hz}
.param tclock  = {clock_delay_ns*1e-9}
.param tsample = {tclock + sample_delay_ns*1e-9}
.param fin     = {clock_hz*signal_bin/samples}
.param tstop   = {tclock + (warmup_periods + samples + 8)*period}
.csparam tstop    = {tstop}
.csparam trecord  = {samples*period}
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

* reset for the first two periods, power-down off, middle trim code
vreset   rst_src  0      pwl(0 {vdd} {tclock+2*period} {vdd} {tclock+2*period+1n} 0)
rreset   rst_src  reset  50
vpd      pd       0      0
vtrim3   trim3    0      {vdd}
vtrim2   trim2    0      0
vtrim1   trim1    0      0
vtrim0   trim0    0      0
rtest    itest    0      40k

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* Phase referred to the first sampling instant, the falling edge of p2e.
.param phase0 = {phase_deg - 360*fin*tsample}
vinps    inp_src  0      sin({0.9 + offset_v/2} {amplitude_v/2} {fin} 0 0 {phase0})
vinns    inn_src  0      sin({0.9 - offset_v/2} {-amplitude_v/2} {fin} 0 0 {phase0})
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

* supply power over the record, converting
let tstart = tstop - trecord
let isupply = 1
meas tran isupply avg i(vsupply) from=$&tstart to=$&tstop
if isupply >= 0
  echo "adc_sine: supply current measure failed"
  quit 1
end
let power = -isupply*supply_v*1000
echo "power_mw = $&power"

set wr_singlescale
set wr_vecnames
wrdata sine.txt code7 code6 code5 code4 code3 code2 code1 code0 valid
quit 0
.endc
.end
