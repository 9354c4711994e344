* ==============================================================================
* converter.spice  supplies, bandgap, clock and load of the converter runs
* ==============================================================================
* The deck gives pd, reset and the input sources on vinp and vinn.
.include circuit/subadc.spice
.include circuit/flash.spice
.include circuit/stage1.spice
.include circuit/stage.spice
.include circuit/logic_cosim.inc
.include circuit/alecs.spice

.param period = {1/clock_hz}
.param tclock = {clock_delay_ns*1e-9}

* ------------------------------------------------------------------------------
* Supply, bandgap and clock
* ------------------------------------------------------------------------------
vsupply  vdd      0      {vdd}
vbgs     vbg_src  0      1.2
rbg      vbg_src  vbg    10k

* observation pins, at most 10 pF each
cpinp    vrefp    0      10p
cpinn    vrefn    0      10p
cpinm    vcm      0      10p

vclk     clk_src  0      pulse(0 {vdd} {tclock} 1n 1n {period/2-1n} {period})
rclk     clk_src  clk    50

* middle trim code, itest into its board resistor
vtrim3   trim3    0      {vdd}
vtrim2   trim2    0      0
vtrim1   trim1    0      0
vtrim0   trim0    0      0
rtest    itest    0      40k

xdut     vinp vinn vbg vrefp vrefn vcm clk pd reset trim0 trim1 trim2 trim3 itest
+        code7 code6 code5 code4 code3 code2 code1 code0 valid vdd 0 alecs

* The step limit is the output delay of the logic in d_cosim, which must
* not be shorter than an analog step. KLU in place of Sparse 1.3 gives the
* same codes at a third of the CPU.
.options klu
