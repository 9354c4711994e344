* ==============================================================================
* mdac.spice  flip-around 1.5-bit MDAC of stages 2 to 6
* ==============================================================================
* The top plates are the summing nodes. They are released at the early edge of
* the sampling phase, ahead of the input switches, so the charge is taken at
* that edge alone.
.subckt mdac inp inn vrefp vrefn vcm sump sumn outp outn dp dz dn
+ ps psb pse pa pab vdd vss

* ------------------------------------------------------------------------------
* DAC gates
* ------------------------------------------------------------------------------
xhigh_b  pa dp high_b vdd vss nand2 wn=0.84 wp=0.84
xhigh    high_b high vdd vss inv wn=0.84 wp=1.68
xlow_b   pa dn low_b vdd vss nand2 wn=0.84 wp=0.84
xlow     low_b low vdd vss inv wn=0.84 wp=1.68
xmid_b   pa dz mid_b vdd vss nand2 wn=0.84 wp=0.84
xmid     mid_b mid vdd vss inv wn=0.84 wp=1.68

* ------------------------------------------------------------------------------
* Capacitors and switches
* ------------------------------------------------------------------------------
* Halves of 100 fF, two 50 fF units each. Low-threshold gates on the input and
* flip paths, whose levels move over 0.45 V to 1.35 V.
* positive side
xinfp    flipp inp ps psb vdd vss tgate wn=2 wp=4
xindp    dacp inp ps psb vdd vss tgate wn=2 wp=4
xcf1p    sump flipp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf2p    sump flipp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd1p    sump dacp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd2p    sump dacp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtopp    sump pse vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
xflipp   flipp outp pa pab vdd vss tgate wn=2 wp=4
xrefpp   dacp high_b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xrefnp   dacp low vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrefmp   dacp mid vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
cwfp     flipp vss 5f
cwdp     dacp vss 5f

* negative side
xinfn    flipn inn ps psb vdd vss tgate wn=2 wp=4
xindn    dacn inn ps psb vdd vss tgate wn=2 wp=4
xcf1n    sumn flipn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf2n    sumn flipn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd1n    sumn dacn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd2n    sumn dacn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xtopn    sumn pse vcm vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
xflipn   flipn outn pa pab vdd vss tgate wn=2 wp=4
xrefpn   dacn low_b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
xrefnn   dacn high vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrefmn   dacn mid vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
cwfn     flipn vss 5f
cwdn     dacn vss 5f
* estimated wire loads
cwsump   sump vss 5f
cwsumn   sumn vss 5f
cwoutp   outp vss 8f
cwoutn   outn vss 8f
.ends mdac
