* ==============================================================================
* refbuf.spice  reference ladder, buffers and on-chip decoupling
* ==============================================================================
* The ladder's opamp holds tap 12 at vbg, so the taps give vrefn, vcm and
* vrefp at 5/12, 9/12 and 13/12 of vbg. Each buffer is a two-stage amplifier
* whose 57 pF of decoupling sits inside its own Miller loop, so the output
* stage recovers a DAC kick at C/gm and the first stage holds the level.
.subckt refbuf vbg pd refp refn cm vrefp vrefn vcm vdd vss

xbias   pd pdb pb nb vdd vss refbuf_bias
xladder vbg tap12 tap12 tap13 tap9 tap5 nb pdb vdd vss refbuf_ladder
xbufp   tap13 refp refp vrefp nb pd pdb vdd vss refbuf_amp_p
xbufm   tap9  cm   cm   vcm   nb pd pdb vdd vss refbuf_amp_p
xbufn   tap5  refn refn vrefn pb pd vdd vss refbuf_amp_n
.ends refbuf

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* 20 uA at tt from vdd - Vsg across the resistor, which has no zero-current
* state, so no start-up is needed. In power-down only the resistor is cut.
* pb then rises to vdd less a subthreshold Vsg and nb falls to vss through
* their diodes, which leaves every mirror off without pull-ups of its own.
.subckt refbuf_bias pd pdb pb nb vdd vss
xpdi  pd  pdb vdd vss inv
xbp   pb  pb  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xbr   pb  rb  vss sky130_fd_pr__res_high_po w=0.35 l=54
xbs   rb  pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbc   nb  pb  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xbn   nb  nb  vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

cwpb  pb  vss 10f
cwnb  nb  vss 10f
cwrb  rb  vss 2f
.ends refbuf_bias

* ------------------------------------------------------------------------------
* Ladder
* ------------------------------------------------------------------------------
.subckt refbuf_ladder vbg sense tap12 tap13 tap9 tap5 nb pdb vdd vss

* opamp, 40 uA; the long input pair keeps the loop near 6 MHz at 1 pF
* and its area keeps flicker noise off the taps
xl1   ld  sense lt  vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xl2   lg  vbg   lt  vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xl3   ld  ld    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xl4   lg  ld    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xlt   lt  nb    vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* ladder current, 20 uA; Miller capacitor with its nulling resistor
xpass tap13 lg  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xcc   tap13 lz  sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xrz   lz  lg  vss sky130_fd_pr__res_high_po w=1.41 l=50
xlpu  lg  pdb   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* 13 equal units of 5 kohm
xr1   vss   t1    vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xr2   t1    t2    vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xr3   t2    t3    vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xr4   t3    t4    vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xr5   t4    tap5  vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xr6   tap5  t6    vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xr7   t6    t7    vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xr8   t7    t8    vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xr9   t8    tap9  vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xr10  tap9  t10   vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xr11  t10   t11   vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xr12  t11   tap12 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xr13  tap12 tap13 vss sky130_fd_pr__res_high_po w=1.41 l=20.5

cwld  ld    vss 3f
cwlg  lg    vss 3f
cwlt  lt    vss 3f
cwt13 tap13 vss 10f
cwt12 tap12 vss 5f
cwt9  tap9  vss 10f
cwt5  tap5  vss 10f
.ends refbuf_ladder

* ------------------------------------------------------------------------------
* vrefp and vcm buffer
* ------------------------------------------------------------------------------
* The pfet output stage has only 0.4 V of vdd - vrefp at ss_cold, which a
* single stage with a pfet mirror could not hold within 1% (4 mV low at
* ss_cold). The first-stage mirror runs at the current density of xm5, so
* its balanced output sits at the gate voltage that xm5 needs. The output
* sinks at most the 170 uA of xm6; in reset the opamp presets push about
* 290 uA into vcm at tt, which then settles near 1.0 V until reset ends.
.subckt refbuf_amp_p in fb out pin nb pd pdb vdd vss

* first stage, 45 uA; long input pair for a low gm against the 4 pF
xm1   d1  fb  tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm2   g   in  tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm3   d1  d1  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16.5 l=1 as=4.785 ad=4.785 ps=33.58 pd=33.58
xm4   g   d1  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16.5 l=1 as=4.785 ad=4.785 ps=33.58 pd=33.58
xmt   tail nb vss  vss sky130_fd_pr__nfet_01v8 w=9 l=1 as=2.61 ad=2.61 ps=18.58 pd=18.58

* Output stage, 170 uA. l=1 because an l=0.5 device of this width leaked
* 6.4 uA at ff_hot with its gate at vdd.
xm5   out g   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=1 as=43.5 ad=43.5 ps=300.58 pd=300.58
xm6   out nb  vss  vss sky130_fd_pr__nfet_01v8 w=34 l=1 as=9.86 ad=9.86 ps=68.58 pd=68.58

* Miller capacitor, 4 pF. The 11 kohm puts the zero near the crossover:
* with 5 kohm a DAC kick rang on into the next amplify, and the reference
* error of adc_sine read 1.13 mV at ss_hot.
xcc   out z   sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xrz   z   g   vss sky130_fd_pr__res_high_po w=1.41 l=45

* power-down: xm5 off, output clamped to vss
xpu   g   pdb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xcl   out pd  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* decoupling and the observation pin's series resistor
xdec  out vss refbuf_decoupling
xrp   out pin vss sky130_fd_pr__res_high_po w=0.69 l=20

cwd1  d1   vss 5f
cwg   g    vss 5f
cwt   tail vss 5f
cwout out  vss 20f
.ends refbuf_amp_p

* ------------------------------------------------------------------------------
* vrefn buffer
* ------------------------------------------------------------------------------
.subckt refbuf_amp_n in fb out pin pb pd vdd vss

* First stage, 45 uA, pfet input for the 0.5 V common mode. The mirror is
* long because at w=4.5 l=0.5 its flicker noise alone put 0.2 mV rms on
* vrefp - vrefn.
xm1   d1  fb  tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm2   g   in  tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm3   d1  d1  vss  vss sky130_fd_pr__nfet_01v8 w=9 l=2 as=2.61 ad=2.61 ps=18.58 pd=18.58
xm4   g   d1  vss  vss sky130_fd_pr__nfet_01v8 w=9 l=2 as=2.61 ad=2.61 ps=18.58 pd=18.58
xmt   tail pb vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=2 as=13.05 ad=13.05 ps=90.58 pd=90.58

* output stage, 170 uA; Miller capacitor and resistor as in the vrefp buffer
xm5   out g   vss  vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 as=17.4 ad=17.4 ps=120.58 pd=120.58
xm6   out pb  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=170 l=2 as=49.3 ad=49.3 ps=340.58 pd=340.58
xcc   out z   sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xrz   z   g   vss sky130_fd_pr__res_high_po w=1.41 l=45

* power-down: xm5 off, output clamped to vss
xpd   g   pd  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xcl   out pd  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

xdec  out vss refbuf_decoupling
xrp   out pin vss sky130_fd_pr__res_high_po w=0.69 l=20

cwd1  d1   vss 5f
cwg   g    vss 5f
cwt   tail vss 5f
cwout out  vss 20f
.ends refbuf_amp_n

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
* 56.8 pF at tt and 50.5 pF at the low corner, the second plate over the first
.subckt refbuf_decoupling node vss
xd1   node vss sky130_fd_pr__cap_mim_m3_1 w=119 l=119
xd2   node vss sky130_fd_pr__cap_mim_m3_2 w=119 l=119
.ends refbuf_decoupling
