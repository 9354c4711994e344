* ==============================================================================
* comparator.spice  charge-distribution StrongARM comparator, static hold
* ==============================================================================
* The threshold on V(inp) - V(inn) is (Cref/Cin) * (V(refp) - V(refn)). In
* track the top plates sit at vcm, the input capacitors follow the input and
* the reference capacitors hold refn on the xp side and refp on the xn side.
* When track falls each pair of bottom plates is shorted, so only differences
* reach the latch.
*
* Every capacitor is made of one 2 um square unit, the smallest side that the
* kit's MIM allows. The kit shifts each edge by 0.15 um +-0.095 um over its
* capacitor corners, and only equal units keep a ratio through that shift.
* The four input units a side are here. The reference units sit between xp
* and brp and between xn and brn in comparator_quarter (one a side) and
* comparator_half (two a side), each its own instance with its own mismatch.
.subckt comparator inp inn refp refn vcm track latch outp outn xp xn brp brn vdd vss capu=2.0

* track complement
xtrackp trackb track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xtrackn trackb track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* ------------------------------------------------------------------------------
* Input network
* ------------------------------------------------------------------------------
* input capacitors, four 9.2 fF units a side (37 fF, 44 fF at the input
* with the switches, at tt)
xsip  inp  bip  track  trackb vdd vss tgate wn=0.6 wp=1.2
xsin  inn  bin  track  trackb vdd vss tgate wn=0.6 wp=1.2
xcip1 xp   bip  sky130_fd_pr__cap_mim_m3_1 w={capu} l={capu}
xcip2 xp   bip  sky130_fd_pr__cap_mim_m3_1 w={capu} l={capu}
xcip3 xp   bip  sky130_fd_pr__cap_mim_m3_1 w={capu} l={capu}
xcip4 xp   bip  sky130_fd_pr__cap_mim_m3_1 w={capu} l={capu}
xcin1 xn   bin  sky130_fd_pr__cap_mim_m3_1 w={capu} l={capu}
xcin2 xn   bin  sky130_fd_pr__cap_mim_m3_1 w={capu} l={capu}
xcin3 xn   bin  sky130_fd_pr__cap_mim_m3_1 w={capu} l={capu}
xcin4 xn   bin  sky130_fd_pr__cap_mim_m3_1 w={capu} l={capu}

* reference switches, crossed in track
xsrp  refn brp  track  trackb vdd vss tgate wn=0.42 wp=0.84
xsrn  refp brn  track  trackb vdd vss tgate wn=0.42 wp=0.84

* The shorted bottom plates float near vcm, where a low-threshold pfet
* conducts better than the nfet at ss_cold. Charge injected into them moves
* only their common mode.
xsbot bip  track bin vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsref brp  track brn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Top plates at vcm while tracking. The plate whose bottom plate steps up at
* the start of track is lifted above vcm and is pulled back with only 0.8 V of
* gate drive at ss_cold. At 0.42 um it stayed up to 0.3 V high through the
* whole track phase, so the previous input decided the next. At 2 um it
* settles within 0.1 mV.
xstp  xp   track vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xstn  xn   track vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
* Low-threshold input pair, 3 um x 0.3 um for offset. Its gates fall to about
* 0.7 V with the tail, where a standard pair added 7 ns to a 3 mV decision at
* ss_cold.
xtail tail latch vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xm1   ap   xp    tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58
xm2   an   xn    tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58

* regeneration
xm3   op   on    ap   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm4   on   op    an   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm5   op   on    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm6   on   op    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* precharge
xr1   op   latch vdd  vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
xr2   on   latch vdd  vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78

* ap and an are equalized in reset. Charged through m3 and m4 alone they
* ended up to 40 mV apart, set by the decision before.
xeq   ap   latch an   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* ------------------------------------------------------------------------------
* Hold
* ------------------------------------------------------------------------------
* The latch nodes drive the hold through inverters. With the set devices on op
* and on directly, the load of each node depended on the held decision, which
* gave up to 1.6 mV of hysteresis at ff, -40 C.
xbufp opx  op   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbupp opx  op   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xbufn onx  on   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xbupn onx  on   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

* Cross-coupled pair with a set nfet on each output. A 1 um set nfet
* overpowers the 0.42 um keeper pfet at every corner, and the long hold nfets
* let the other output rise early. The pair holds both outputs statically
* through the reset.
xsetp outp opx  vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58
xsetn outn onx  vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58
xkeep outp outn vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xkeen outn outp vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xholp outp outn vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  as=0.122 ad=0.122 ps=1.42 pd=1.42
xholn outn outp vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  as=0.122 ad=0.122 ps=1.42 pd=1.42

* estimated wire loads
cwxp   xp   vss 1f
cwxn   xn   vss 1f
cwop   op   vss 1f
cwon   on   vss 1f
cwoutp outp vss 2f
cwoutn outn vss 2f
.ends comparator
