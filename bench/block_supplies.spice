* ==============================================================================
* block_supplies.spice  analog blocks of the converter, one supply a group
* ==============================================================================
* The analog part of the converter as in its top level, with each block group
* on its own supply source v<group> (node vdd_<group>), so that a deck can
* average the current of each. The deck gives the pd and reset sources. The
* logic runs in d_cosim, whose bridges draw nothing from a supply, and is left
* out, so the decisions c1h to f3 are left open. The bandgap, clock and trim
* sources are outside every group, as in the converter runs.
.include circuit/subadc.spice
.include circuit/flash.spice

.param period  = 100n
.param tclock  = 5n

* ------------------------------------------------------------------------------
* Supply groups
* ------------------------------------------------------------------------------
vcapshare  vdd_capshare  0  {vdd}
vopamp1    vdd_opamp1    0  {vdd}
vsubadc1   vdd_subadc1   0  {vdd}
vmdac      vdd_mdac      0  {vdd}
vopamp2    vdd_opamp2    0  {vdd}
vsubadcs   vdd_subadcs   0  {vdd}
vflash     vdd_flash     0  {vdd}
vbias      vdd_bias      0  {vdd}
vclock     vdd_clock     0  {vdd}
vrefbuf    vdd_refbuf    0  {vdd}

.control
set groups = ( capshare opamp1 subadc1 mdac opamp2 subadcs flash bias clock refbuf )
.endc

* ------------------------------------------------------------------------------
* Bandgap, clock, trim and input
* ------------------------------------------------------------------------------
vbgs     vbg_src  0      1.2
rbg      vbg_src  vbg    10k

* observation pins, at most 10 pF each
cpinp    pinp     0      10p
cpinn    pinn     0      10p
cpinm    pinm     0      10p

vclk     clk_src  0      pulse(0 {vdd} {tclock} 1n 1n {period/2-1n} {period})
rclk     clk_src  clk    50

* middle trim code, itest into its board resistor
vtrim3   trim3    0      {vdd}
vtrim2   trim2    0      0
vtrim1   trim1    0      0
vtrim0   trim0    0      0
rtest    itest    0      40k

* mid-scale input
vinps    inp_src  0      0.9
vinns    inn_src  0      0.9
rinp     inp_src  vinp   50
rinn     inn_src  vinn   50

* ------------------------------------------------------------------------------
* Clocks, bias and references
* ------------------------------------------------------------------------------
* the hold gates of the top level, on the clock generator's supply
xhold    pd reset hold_n vdd_clock 0 nor2 wn=0.42 wp=1.68
xholdb   hold_n hold vdd_clock 0 inv wn=0.42 wp=0.84
xclock   clk hold p1 p1b p1e p1eb p2 p2b p2e p2eb pm pmb pp ppb pdx pdxb vdd_clock 0 clockgen

xbias    pd trim0 trim1 trim2 trim3 ib1 ib2 ib3 ib4 ib5 ib6 itest vdd_bias 0 bias
xref     vbg pd vrefp vrefn vcm pinp pinn pinm vdd_refbuf 0 refbuf

* ------------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------------
* the blocks of stage1, each on its own supply
xsubadc1 vinp vinn vrefp vrefn vcm p2e p1 dp1 dz1 dn1 c1h c1l vdd_subadc1 0 subadc
xsets    vinp vinn vrefp vrefn vcm sump1 sumn1 out1p out1n dp1 dz1 dn1
+        p1 p2 p2b pm pp ppb vdd_capshare 0 capshare
xopamp1  sumn1 sump1 out1p out1n vcm ib1 p1 p1b p2 p2b pdx pdxb vdd_opamp1 0 opamp1

* ------------------------------------------------------------------------------
* Stages 2 to 6 and the flash
* ------------------------------------------------------------------------------
* The blocks of each stage cell, each on its group's supply. Stages 2, 4
* and 6 sample in p2 and amplify in p1, stages 3 and 5 the other way round.
xsubadc2 out1p out1n vrefp vrefn vcm p2e p1 dp2 dz2 dn2 c2h c2l vdd_subadcs 0 subadc
xmdac2   out1p out1n vrefp vrefn vcm sump2 sumn2 out2p out2n dp2 dz2 dn2
+        p2 p2b p2e p1 p1b vdd_mdac 0 mdac
xopamp2  sumn2 sump2 out2p out2n vcm ib2 p2 p2b p1 p1b pdx pdxb vdd_opamp2 0 opamp2

xsubadc3 out2p out2n vrefp vrefn vcm p1e p2 dp3 dz3 dn3 c3h c3l vdd_subadcs 0 subadc
xmdac3   out2p out2n vrefp vrefn vcm sump3 sumn3 out3p out3n dp3 dz3 dn3
+        p1 p1b p1e p2 p2b vdd_mdac 0 mdac
xopamp3  sumn3 sump3 out3p out3n vcm ib3 p1 p1b p2 p2b pdx pdxb vdd_opamp2 0 opamp2

xsubadc4 out3p out3n vrefp vrefn vcm p2e p1 dp4 dz4 dn4 c4h c4l vdd_subadcs 0 subadc
xmdac4   out3p out3n vrefp vrefn vcm sump4 sumn4 out4p out4n dp4 dz4 dn4
+        p2 p2b p2e p1 p1b vdd_mdac 0 mdac
xopamp4  sumn4 sump4 out4p out4n vcm ib4 p2 p2b p1 p1b pdx pdxb vdd_opamp2 0 opamp2

xsubadc5 out4p out4n vrefp vrefn vcm p1e p2 dp5 dz5 dn5 c5h c5l vdd_subadcs 0 subadc
xmdac5   out4p out4n vrefp vrefn vcm sump5 sumn5 out5p out5n dp5 dz5 dn5
+        p1 p1b p1e p2 p2b vdd_mdac 0 mdac
xopamp5  sumn5 sump5 out5p out5n vcm ib5 p1 p1b p2 p2b pdx pdxb vdd_opamp2 0 opamp2

xsubadc6 out5p out5n vrefp vrefn vcm p2e p1 dp6 dz6 dn6 c6h c6l vdd_subadcs 0 subadc
xmdac6   out5p out5n vrefp vrefn vcm sump6 sumn6 out6p out6n dp6 dz6 dn6
+        p2 p2b p2e p1 p1b vdd_mdac 0 mdac
xopamp6  sumn6 sump6 out6p out6n vcm ib6 p2 p2b p1 p1b pdx pdxb vdd_opamp2 0 opamp2

xflash   out6p out6n vrefp vrefn vcm p1e p2 f3 f2 f1 vdd_flash 0 flash
