adc_subsample: whole converter converting a -1 dBFS sine at 43/64 fs, alias at 21/64 fs
* ==============================================================================
* adc_subsample.sp  sub-sampled sine record of the whole converter
* ==============================================================================
.include bench/stimulus.spice
.include bench/converter.spice

.param tsample = {tclock + sample_delay_ns*1e-9}
.param fin     = {clock_hz*subsample_bin/samples}
* The first valid code is read 8 periods into the run (reset, synchroniser
* and latency), so the record of the last codes starts 2 codes after it.
.param tstop   = {tclock + (warmup_periods + samples + 4)*period}
.csparam tstop = {tstop}

* reset for the first two periods, power-down off
vreset   rst_src  0      pwl(0 {vdd} {tclock+2*period} {vdd} {tclock+2*period+1n} 0)
rreset   rst_src  reset  50
vpd      pd       0      0

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* Phase referred to the first sampling instant, the falling edge of p2e.
.param phase0 = {subsample_phase_deg - 360*fin*tsample}
vinps    inp_src  0      sin({0.9 + offset_v/2} {amplitude_v/2} {fin} 0 0 {phase0})
vinns    inn_src  0      sin({0.9 - offset_v/2} {-amplitude_v/2} {fin} 0 0 {phase0})
rinp     inp_src  vinp   50
rinn     inn_src  vinn   50

.tran 0.1n {tstop} 0 2n

.control
save code7 code6 code5 code4 code3 code2 code1 code0 valid
run
set wr_singlescale
set wr_vecnames
wrdata subsample.txt code7 code6 code5 code4 code3 code2 code1 code0 valid
rusage time
quit 0
.endc
.end
