* ==============================================================================
* alecs.spice  top level of the ALECS converter
* ==============================================================================
* trim0 to trim3 are static pins, held by the chip through reset and power-down.
.subckt alecs vinp vinn vbg vrefp vrefn vcm clk pd reset trim0 trim1 trim2 trim3 itest
+ code7 code6 code5 code4 code3 code2 code1 code0 valid vdd vss

* ------------------------------------------------------------------------------
* Clocks, bias and references
* ------------------------------------------------------------------------------
* Reset stops the phases as power-down does, so that every CMFB capacitor
* is preset and the loops start from their working charge after a reset.
xhold    pd reset hold_n vdd vss nor2 wn=0.42 wp=1.68
xholdb   hold_n hold vdd vss inv wn=0.42 wp=0.84
xclock   clk hold p1 p1b p1e p1eb p2 p2b p2e p2eb pm pmb pp ppb pdx pdxb vdd vss clockgen

xbias    pd trim0 trim1 trim2 trim3 ib1 ib2 ib3 ib4 ib5 ib6 itest vdd vss bias

* vrefp, vrefn and vcm are observation pins behind the buffers' series resistors
xref     vbg pd refp refn cm vrefp vrefn vcm vdd vss refbuf

* ------------------------------------------------------------------------------
* Pipeline
* ------------------------------------------------------------------------------
xstage1  vinp vinn refp refn cm out1p out1n c1h c1l
+        p1 p1b p2 p2b p2e pm pp ppb ib1 pdx pdxb vdd vss stage1
xstage2  out1p out1n refp refn cm out2p out2n c2h c2l
+        p2 p2b p2e p1 p1b ib2 pdx pdxb vdd vss stage
xstage3  out2p out2n refp refn cm out3p out3n c3h c3l
+        p1 p1b p1e p2 p2b ib3 pdx pdxb vdd vss stage
xstage4  out3p out3n refp refn cm out4p out4n c4h c4l
+        p2 p2b p2e p1 p1b ib4 pdx pdxb vdd vss stage
xstage5  out4p out4n refp refn cm out5p out5n c5h c5l
+        p1 p1b p1e p2 p2b ib5 pdx pdxb vdd vss stage
xstage6  out5p out5n refp refn cm out6p out6n c6h c6l
+        p2 p2b p2e p1 p1b ib6 pdx pdxb vdd vss stage
xflash   out6p out6n refp refn cm p1e p2 f3 f2 f1 vdd vss flash

* ------------------------------------------------------------------------------
* Retime and error correction
* ------------------------------------------------------------------------------
xlogic   clk pd reset c1h c1l c2h c2l c3h c3l c4h c4l c5h c5l c6h c6l f1 f2 f3
+        code7 code6 code5 code4 code3 code2 code1 code0 valid vdd vss alecs_logic

.ends alecs
