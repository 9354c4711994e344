* ==============================================================================
* stage_harness.spice  supplies, references, clock and bias of the stage benches
* ==============================================================================
* The deck gives period and tclock, and loads the bias outputs it leaves open.
.include circuit/stage.spice
.include circuit/subadc.spice

vsupply  vdd      0      {vdd}

* the stages take the buffer's own references, vbg through 10 kohm and
* 10 pF on each observation pin
vbgs     vbg_src  0      1.2
rbg      vbg_src  vbg    10k
xref     vbg pd vrefp vrefn vcm pinrefp pinrefn pinvcm vdd 0 refbuf
cpinp    pinrefp  0      10p
cpinn    pinrefn  0      10p
cpinm    pinvcm   0      10p

vclk     clk_src  0      pulse(0 {vdd} {tclock} 1n 1n {period/2-1n} {period})
rclk     clk_src  clk    50
vpd      pd       0      0

* The clock generator is held for the first two periods, as after a reset,
* so that every CMFB capacitor starts from its refresh targets. Without it
* the output common mode was still 0.5 V high after five periods.
vhold    hold_src 0      pwl(0 {vdd} {tclock+2*period} {vdd} {tclock+2*period+1n} 0)
rhold    hold_src hold   50
xclock   clk hold p1 p1b p1e p1eb p2 p2b p2e p2eb pm pmb pp ppb pdx pdxb vdd 0 clockgen
xbias    pd 0 0 0 vdd ib1 ib2 ib3 ib4 ib5 ib6 itest vdd 0 bias
rtest    itest    0      40k
