* ==============================================================================
* comparator.spice  charge-distribution StrongARM comparator
* ==============================================================================
* The threshold on V(inp) - V(inn) is ratio * (V(refp) - V(refn)). The input
* capacitors go from the input to vcm and the reference capacitors from vcm to
* their reference when track falls, so vcm cancels from the threshold.
* Both capacitors share one width and scale by length, which keeps the ratio
* within 5% over the MIM width corners. Use ratio 1/4 or more: the reference
* capacitor reaches its minimum length of 1 um at 1/4.
.subckt comparator inp inn refp refn vcm track latch outp outn vdd vss ratio=0.25
.param capw = 2.0
.param cinl = 4.45
.param crefl = {ratio*(cinl+0.15)-0.15}

* track complement
xtrack track trackb vdd vss inv wn=0.42 wp=0.84

* ------------------------------------------------------------------------------
* Input network
* ------------------------------------------------------------------------------
* input capacitors, 19.8 fF a side
xsip  inp  bip  track  trackb vdd vss tgate wn=0.6 wp=1.2
xsin  inn  bin  track  trackb vdd vss tgate wn=0.6 wp=1.2
xsbp  bip  trackb vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
xsbn  bin  trackb vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
xcip  xp   bip  sky130_fd_pr__cap_mim_m3_1 w={capw} l={cinl}
xcin  xn   bin  sky130_fd_pr__cap_mim_m3_1 w={capw} l={cinl}

* reference capacitors, ratio times the input capacitors
xsvp  brp  track  vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsvn  brn  track  vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsrp  refp brp trackb track vdd vss tgate wn=0.42 wp=0.84
xsrn  refn brn trackb track vdd vss tgate wn=0.42 wp=0.84
xcrp  xp   brp  sky130_fd_pr__cap_mim_m3_1 w={capw} l={crefl}
xcrn  xn   brn  sky130_fd_pr__cap_mim_m3_1 w={capw} l={crefl}

* top plates at vcm while tracking
xstp  xp   track vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xstn  xn   track vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
* input pair sized for offset: 3 um x 0.3 um
xtail tail latch vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xm1   ap   xp    tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58
xm2   an   xn    tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58

* regeneration
xm3   op   on    ap   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm4   on   op    an   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm5   op   on    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm6   on   op    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* precharge while latch is low
xr1   op   latch vdd  vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
xr2   on   latch vdd  vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
xr3   ap   latch vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xr4   an   latch vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* Inverters isolate op and on from the SR latch: a gate of the latch loads them
* by its state, which gave a hysteresis of more than 1 mV.
xbufp op opb vdd vss inv wn=0.42 wp=0.84
xbufn on onb vdd vss inv wn=0.42 wp=0.84

* on falls when xn is above xp, which sets outp
xsrset   opb outn outp vdd vss nor2 wn=0.84 wp=1.68
xsrreset onb outp outn vdd vss nor2 wn=0.84 wp=1.68

* estimated wire loads
cwxp   xp   vss 1f
cwxn   xn   vss 1f
cwop   op   vss 1f
cwon   on   vss 1f
cwoutp outp vss 2f
cwoutn outn vss 2f
.ends comparator
