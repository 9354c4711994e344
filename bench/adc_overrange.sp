adc_overrange: whole converter converting a sine 2 dB over full scale
* ==============================================================================
* adc_overrange.sp  over-range sine record of the whole converter
* ==============================================================================
* The sine of adc_sine, raised by overrange_db, over overrange_samples: one
* whole turn of the record's envelope, so that both clipped ends are converted.
.include bench/stimulus.spice
.include bench/converter.spice

.param over_v  = {amplitude_v*pow(10, overrange_db/20)}
.param tsample = {tclock + sample_delay_ns*1e-9}
.param fin     = {clock_hz*signal_bin/samples}
* The first valid code is read 8 periods into the run (reset, synchroniser
* and latency), so the record of the last codes starts 2 codes after it.
.param tstop   = {tclock + (warmup_periods + overrange_samples + 4)*period}
.csparam tstop = {tstop}

* reset for the first two periods, power-down off
vreset   rst_src  0      pwl(0 {vdd} {tclock+2*period} {vdd} {tclock+2*period+1n} 0)
rreset   rst_src  reset  50
vpd      pd       0      0

.param phase0 = {phase_deg - 360*fin*tsample}
vinps    inp_src  0      sin(0.9 {over_v/2} {fin} 0 0 {phase0})
vinns    inn_src  0      sin(0.9 {-over_v/2} {fin} 0 0 {phase0})
rinp     inp_src  vinp   50
rinn     inn_src  vinn   50

.tran 0.1n {tstop} 0 2n

.control
save code7 code6 code5 code4 code3 code2 code1 code0 valid
run
set wr_singlescale
set wr_vecnames
wrdata overrange.txt code7 code6 code5 code4 code3 code2 code1 code0 valid
quit 0
.endc
.end
