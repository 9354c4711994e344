* ==============================================================================
* bias.spice  constant-gm bias with trim DAC and cascode outputs
* ==============================================================================
* The core current follows nVt ln(8) / R with the input pair near weak
* inversion, so it spreads with the resistor by about R^-1.2 rather than R^-2.
.subckt bias pd trim0 trim1 trim2 trim3 ib_s1 ib_s2 ib_s3 ib_s4 ib_s5 ib_s6 itest vdd vss

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
* 5 uA a branch at tt; xm2 is eight times xm1
xm1   n1  n1  vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm2   p2x n1  nr  vss sky130_fd_pr__nfet_01v8 w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
* The cascodes hold the drains of xm2 and xm3 at a fixed distance from their
* gates, so that the supply no longer reaches the resistor voltage through
* the drain of xm2 (0.85% of current a 0.1 V step without them).
xm2c  p2  n1  p2x vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xr    nr  vss vss sky130_fd_pr__res_high_po w=0.69 l=26.5

* long pfets keep the branch ratio, and with it the current, off the supply
xm3   n1x p2  vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=2 as=7.25 ad=7.25 ps=50.58 pd=50.58
xm3c  n1  p2  n1x vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=0.5 as=7.25 ad=7.25 ps=50.58 pd=50.58
xm4   p2  p2  vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=2 as=7.25 ad=7.25 ps=50.58 pd=50.58

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* pd clears sx, so the start-up fires again on every release. sx rises through
* the long pull-up (0.5 uA), pulls p2 down until n1 conducts, and xsu2 then holds it off.
xsu0  sx  pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsu1a su  pd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsu1b sx  pd  su  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsu2  sx  n1  vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsu3  p2  sx  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ------------------------------------------------------------------------------
* Trim DAC
* ------------------------------------------------------------------------------
* 17 steps fixed and one step a code, each step 0.08 of the core current,
* so that code 1000 gives twice the core current into sd. The bits are
* repeated 4 um units: pfets of a few um carry far more than their share.
xdf   ef  p2  vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=2 as=9.86 ad=9.86 ps=68.58 pd=68.58
xd0   e0  p2  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd1a  e1  p2  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd1b  e1  p2  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd2a  e2  p2  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd2b  e2  p2  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd2c  e2  p2  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd2d  e2  p2  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd3a  e3  p2  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd3b  e3  p2  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd3c  e3  p2  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd3d  e3  p2  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd3e  e3  p2  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd3f  e3  p2  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd3g  e3  p2  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd3h  e3  p2  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* cascodes hold the unit drains off the supply
xcdf  sd  p2  ef  vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.5 as=4.93 ad=4.93 ps=34.58 pd=34.58
xcd0  d0  p2  e0  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcd1  d1  p2  e1  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcd2  d2  p2  e2  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcd3  d3  p2  e3  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

* code switches; sd reaches 0.9 V at ss, so they are low-threshold
xs0   d0  trim0 sd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs1   d1  trim1 sd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs2   d2  trim2 sd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs3   d3  trim3 sd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* ------------------------------------------------------------------------------
* Wide-swing nfet mirror
* ------------------------------------------------------------------------------
* sd is the gate of xns (vbn); xnsc and xnoc share vbnc
xnsc  sd  vbnc sm  vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xns   sm  sd   vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xnoc  vbp vbnc om  vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xno   om  sd   vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* Cascode gate, 2.5 uA into a long diode. It sets sm and om near 0.2 V; at
* 55 mV the mirror sat in triode and its ratio moved with the supply.
xcn   vbnc p2   vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcnd  vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 as=0.145 ad=0.145 ps=1.58 pd=1.58

* ------------------------------------------------------------------------------
* Wide-swing pfet mirror
* ------------------------------------------------------------------------------
* reference 10 uA, vbp taken from the cascode drain
xpr   pm  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xprc  vbp vbpc pm  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

* cascode gate, 2.5 uA
xcp   vbpc sd   vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcps  cps  pd   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcpd  vbpc vbpc cps vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
* One pair a 10 uA unit; ib_s1 and itest take two each. The units are 32/4
* so that the mismatch between ib_s1 and itest, which the trim cannot see,
* stays near 0.5% sigma.
xo1a  o1a   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 as=9.28 ad=9.28 ps=64.58 pd=64.58
xc1a  ib_s1 vbpc o1a vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xo1b  o1b   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 as=9.28 ad=9.28 ps=64.58 pd=64.58
xc1b  ib_s1 vbpc o1b vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xota  ota   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 as=9.28 ad=9.28 ps=64.58 pd=64.58
xcta  itest vbpc ota vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xotb  otb   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 as=9.28 ad=9.28 ps=64.58 pd=64.58
xctb  itest vbpc otb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xo2   o2    vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 as=9.28 ad=9.28 ps=64.58 pd=64.58
xc2   ib_s2 vbpc o2  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xo3   o3    vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 as=9.28 ad=9.28 ps=64.58 pd=64.58
xc3   ib_s3 vbpc o3  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xo4   o4    vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 as=9.28 ad=9.28 ps=64.58 pd=64.58
xc4   ib_s4 vbpc o4  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xo5   o5    vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 as=9.28 ad=9.28 ps=64.58 pd=64.58
xc5   ib_s5 vbpc o5  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xo6   o6    vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 as=9.28 ad=9.28 ps=64.58 pd=64.58
xc6   ib_s6 vbpc o6  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* every gate node to its off rail
xpdi  pd  pdb vdd vss inv
xpd1  n1   pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpd2  p2   pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpd3  sd   pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpd4  vbnc pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpd5  vbp  pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xpd6  vbpc pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cwn1   n1    vss 3f
cwp2   p2    vss 5f
cwsd   sd    vss 5f
cwvbnc vbnc  vss 3f
cwvbp  vbp   vss 10f
cwvbpc vbpc  vss 10f
cwsx   sx    vss 1f
cwo1   ib_s1 vss 20f
cwo2   ib_s2 vss 20f
cwo3   ib_s3 vss 20f
cwo4   ib_s4 vss 20f
cwo5   ib_s5 vss 20f
cwo6   ib_s6 vss 20f
cwot   itest vss 20f
.ends bias
