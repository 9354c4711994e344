* ==============================================================================
* logic_cosim.inc  retime and error-correction logic through d_cosim
* ==============================================================================
* The logic is the Icarus build of module alecs_logic behind its one-vector
* wrapper alecs_logic_cosim (make logic). d_cosim maps the first node of each
* bracket to the top bit of the Verilog vector:
*   in[17:0] = {clk, pd, reset, c1h, c1l, c2h, c2l, c3h, c3l, c4h, c4l,
*               c5h, c5l, c6h, c6l, f1, f2, f3}
*   out[8:0] = {code7, code6, code5, code4, code3, code2, code1, code0, valid}
* The input threshold and the output high level follow the deck's .param vdd.
.subckt alecs_logic clk pd reset c1h c1l c2h c2l c3h c3l c4h c4l c5h c5l
+ c6h c6l f1 f2 f3 code7 code6 code5 code4 code3 code2 code1 code0 valid vdd vss

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* Every input bridge has the same 10 ps, so clk and the decisions keep their
* analog order into the logic.
ain [clk pd reset c1h c1l c2h c2l c3h c3l c4h c4l c5h c5l c6h c6l f1 f2 f3]
+ [dclk dpd dreset dc1h dc1l dc2h dc2l dc3h dc3l dc4h dc4l dc5h dc5l dc6h dc6l
+ df1 df2 df3] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
alogic [dclk dpd dreset dc1h dc1l dc2h dc2l dc3h dc3l dc4h dc4l dc5h dc5l dc6h
+ dc6l df1 df2 df3] [dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+ dvalid] logic_core
* The output delay is kept above the longest analog step (2 ns). With a
* shorter one, a logic output due inside an analog step truncates that step,
* and a truncated step that ngspice then rejects runs Icarus backwards
* ("time reversal" in the Icarus shim).
.model logic_core d_cosim simulation="ivlng" delay=2n
+ sim_args=["$ROOT/build/logic/alecs_logic_cosim.vvp"]

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
aout [dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid]
+ [code7 code6 code5 code4 code3 code2 code1 code0 valid] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=200p t_fall=200p
.ends alecs_logic
