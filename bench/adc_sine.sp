adc_sine: whole converter converting a -1 dBFS sine at 31/64 fs
* ==============================================================================
* adc_sine.sp  sine record of the whole converter
* ==============================================================================
.include bench/stimulus.spice
.include bench/converter.spice

.param tsample = {tclock + sample_delay_ns*1e-9}
.param fin     = {clock_hz*signal_bin/samples}
* The first valid code is read 8 periods into the run (reset, synchroniser
* and latency), so the record of the last codes starts 2 codes after it.
.param tstop   = {tclock + (warmup_periods + samples + 4)*period}
.csparam tstop    = {tstop}
.csparam trecord  = {samples*period}
.csparam supply_v = {vdd}

* reset for the first two periods, power-down off
vreset   rst_src  0      pwl(0 {vdd} {tclock+2*period} {vdd} {tclock+2*period+1n} 0)
rreset   rst_src  reset  50
vpd      pd       0      0

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* Phase referred to the first sampling instant, the falling edge of p2e.
.param phase0 = {phase_deg - 360*fin*tsample}
vinps    inp_src  0      sin({0.9 + offset_v/2} {amplitude_v/2} {fin} 0 0 {phase0})
vinns    inn_src  0      sin({0.9 - offset_v/2} {-amplitude_v/2} {fin} 0 0 {phase0})
rinp     inp_src  vinp   50
rinn     inn_src  vinn   50

.tran 0.1n {tstop} 0 2n

.control
save code7 code6 code5 code4 code3 code2 code1 code0 valid i(vsupply) xdut.refp xdut.refn xdut.cm xdut.p2e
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

* references and the amplify edge, for the reference error at each amplify end
let vref = v(xdut.refp) - v(xdut.refn)
wrdata references.txt vref v(xdut.cm) v(xdut.p2e)
quit 0
.endc
.end
