* ==============================================================================
* opamp2.spice  telescopic opamp of stages 2 to 6 with SC CMFB
* ==============================================================================
* The core and the common-mode feedback are subcircuits of their own, joined
* at the control node cmc, so that a testbench can break the common-mode loop
* exactly there. inp drives outp in phase, as in opamp1.
.subckt opamp2 inp inn outp outn vcm ibias rst rstb amp ampb pdx pdxb vdd vss
xcore inp inn outp outn vcm ibias cmc vbp rst vdd vss opamp2_core
xcmfb outp outn vcm cmc vbp amp ampb pdx pdxb vdd vss opamp2_cmfb
.ends opamp2

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
.subckt opamp2_core inp inn outp outn vcm ibias cmc vbp rst vdd vss

* bias from ibias (10 uA)
xbn   ibias ibias vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* Load replica at the load's current density. vbp is the cmc level at which
* the loads carry the tail current, so the refresh charge puts the output
* common mode on vcm.
xbpn  vbp   ibias vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbp   vbp   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58

* pfet cascode gate, a weak diode leaving about 0.35 V on the loads
xbcpn vbpc  ibias vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbcp  vbpc  vbpc  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* nfet cascode gate. A follower copies the tail level from vcm, the resistor
* adds the input pair's saturation margin (about 0.15 V) and a cascode replica
* adds its vgs, so the input drains track the tail over the corners.
xbfl  vdd   vcm   tcopy vss  sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.35 as=0.928 ad=0.928 ps=6.98 pd=6.98
xbfs  tcopy ibias vss   vss  sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xbry  bny   tcopy vss  sky130_fd_pr__res_high_po w=0.35 l=12
xbcnp vbnc  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
xbcnt vbnc  vbnc  bny   vss  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

* input pair and tail (100 uA); a wide low-threshold pair keeps the tail
* saturated at ss_cold with little gate load on the summing nodes
xtail tail  ibias vss   vss  sky130_fd_pr__nfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
xinp  dn    inp   tail  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58
xinn  dp    inn   tail  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58

* cascodes, wide for a small vdsat at the ends of the output range
xcnp  outn  vbnc  dn    vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcnn  outp  vbnc  dp    vss  sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcpp  outp  vbpc  sp    vdd  sky130_fd_pr__pfet_01v8_lvt w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58
xcpn  outn  vbpc  sn    vdd  sky130_fd_pr__pfet_01v8_lvt w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58

* loads, controlled by the CMFB
xldp  sp    cmc   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=60 l=1 as=17.4 ad=17.4 ps=120.58 pd=120.58
xldn  sn    cmc   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=60 l=1 as=17.4 ad=17.4 ps=120.58 pd=120.58

* reset: outputs shorted
xrs   outp  rst   outn  vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* estimated wire loads
cwdp  dp    vss 2f
cwdn  dn    vss 2f
cwsp  sp    vss 3f
cwsn  sn    vss 3f
cwop  outp  vss 5f
cwon  outn  vss 5f
cwby  vbnc  vss 2f
cwbp  vbpc  vss 2f
.ends opamp2_core

* ------------------------------------------------------------------------------
* Switched-capacitor CMFB
* ------------------------------------------------------------------------------
* c1 senses the outputs at all times. c2 is charged to vcm - vbp outside
* amplify and joins c1 in amplify. In pdx the outputs are tied to vcm and cmc
* to vbp, so that both pairs hold their working charge through power-down.
* The capacitors are kept small because c1 and c2 load each output in amplify.
.subckt opamp2_cmfb outp outn vcm cmc vbp amp ampb pdx pdxb vdd vss

* sense and refresh capacitors, 25 fF each
xc1p  outp cmc sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc1n  outn cmc sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2p  rop  rcp sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2n  ron  rcn sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* output plates: output in amplify, vcm otherwise
xaop  outp amp  rop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xapp  outp ampb rop vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xaon  outn amp  ron vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xapn  outn ampb ron vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrop  rop  ampb vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xron  ron  ampb vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Control plates: cmc in amplify, vbp otherwise. The control side sits at
* 1.0 V to 1.4 V, where an nfet switch hardly conducts at ss_hot and left the
* refresh charge unfinished, so these switches are pfets.
xacp  rcp  ampb cmc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xacn  rcn  ampb cmc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrcp  rcp  amp  vbp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrcn  rcn  amp  vbp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* preset
xpop  outp pdx  vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpon  outn pdx  vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpc   cmc  pdxb vbp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* estimated wire load
cwcmc cmc  vss 2f
.ends opamp2_cmfb
