* ==============================================================================
* opamp1.spice  stage-1 two-stage opamp with SC CMFB
* ==============================================================================
* The core and the common-mode feedback are subcircuits of their own, joined
* at the control node cmc, so that a testbench can break the common-mode loop
* exactly there.
.subckt opamp1 inp inn outp outn vcm ibias rst rstb amp ampb pdx pdxb vdd vss
xcore inp inn outp outn ibias cmc vbp rst vdd vss opamp1_core
xcmfb outp outn vcm cmc vbp amp ampb pdx vdd vss opamp1_cmfb
.ends opamp1

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
.subckt opamp1_core inp inn outp outn ibias cmc vbp rst vdd vss

* bias from ibias (20 uA)
xbn   ibias ibias vss  vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xbpn  vbp   ibias vss  vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xbp   vbp   vbp   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
* cascode gate low enough to keep the folding sources saturated (80 mV above
* vdsat at ss_cold), because in triode they shunted half the signal current
xbcn  vbc   ibias vss  vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbc   vbc   vbc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* input pair and tail (160 uA), low threshold for tail headroom at ss_cold
xtail tail  ibias vss  vss sky130_fd_pr__nfet_01v8 w=64 l=1 as=18.56 ad=18.56 ps=128.58 pd=128.58
xinp  foldn inp   tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 as=4.64 ad=4.64 ps=32.58 pd=32.58
xinn  foldp inn   tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 as=4.64 ad=4.64 ps=32.58 pd=32.58

* Folding sources (105 uA) and cascodes. The width is set by simulation, at
* which the second stage matches its pfet load with cmc within 15 mV of the
* bias replica at every corner. The fold current is the difference of two
* mirrored currents, so 2% of width moves cmc by about 8 mV.
xtopp foldp vbp   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=55 l=1 as=15.95 ad=15.95 ps=110.58 pd=110.58
xtopn foldn vbp   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=55 l=1 as=15.95 ad=15.95 ps=110.58 pd=110.58
xcasp firstp vbc  foldp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xcasn firstn vbc  foldn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58

* Cross-coupled load: 45% of the 30 uA load current is cross-coupled, which
* leaves a tenth of the load conductance differentially and keeps it positive
* at 3 sigma of device mismatch.
xdp   firstp firstp vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=1 as=0.957 ad=0.957 ps=7.18 pd=7.18
xdn   firstn firstn vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=1 as=0.957 ad=0.957 ps=7.18 pd=7.18
xxp   firstp firstn vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=1 as=0.783 ad=0.783 ps=5.98 pd=5.98
xxn   firstn firstp vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=1 as=0.783 ad=0.783 ps=5.98 pd=5.98

* Second stage, nfet mirrors the load at 200 uA. The whole pfet load sits on
* cmc, because its current must absorb the ratio error of the 30 uA fold
* current, and on the bias replica alone the output settled 0.4 V high.
xs2p  outp  firstn vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
xs2n  outn  firstp vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
xlfp  outp  cmc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=1 as=20.3 ad=20.3 ps=140.58 pd=140.58
xlfn  outn  cmc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=1 as=20.3 ad=20.3 ps=140.58 pd=140.58
xlcp  outp  cmc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58
xlcn  outn  cmc   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58

* Miller compensation with nulling resistors, 0.9 pF for slew at 0.5 pF load
xccp  outp  zp  sky130_fd_pr__cap_mim_m3_1 w=20.85 l=20.85
xccn  outn  zn  sky130_fd_pr__cap_mim_m3_1 w=20.85 l=20.85
xrzp  zp  firstn vss sky130_fd_pr__res_high_po w=1 l=2
xrzn  zn  firstp vss sky130_fd_pr__res_high_po w=1 l=2

* reset: both stages' outputs shorted
xrs1  firstp rst firstn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrs2  outp   rst outn   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends opamp1_core

* ------------------------------------------------------------------------------
* Switched-capacitor CMFB
* ------------------------------------------------------------------------------
* c1 senses the outputs at all times. c2 is charged to vcm - vbp outside
* amplify and joins c1 in amplify. In pdx the outputs are tied to vcm and cmc
* to vbp, so that both pairs hold their working charge through power-down.
.subckt opamp1_cmfb outp outn vcm cmc vbp amp ampb pdx vdd vss

* sense capacitors, 50 fF a side
xc1p  outp cmc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc1n  outn cmc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* refresh capacitors, 50 fF a side
xc2p  rop  rcp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2n  ron  rcn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* output plates: output in amplify, vcm otherwise
xaop  outp amp  rop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xapp  outp ampb rop vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xaon  outn amp  ron vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xapn  outn ampb ron vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrop  rop  ampb vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xron  ron  ampb vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* control plates: cmc in amplify, vbp otherwise
xacp  rcp  amp  cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xacn  rcn  amp  cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xrcp  rcp  ampb vbp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xrcn  rcn  ampb vbp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

* preset
xpop  outp pdx  vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpon  outn pdx  vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpc   cmc  pdx  vbp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends opamp1_cmfb
