* ==============================================================================
* area_two_blocks.spice  two unequal blocks with known device areas
* ==============================================================================
.subckt big a b
xm a b b b sky130_fd_pr__pfet_01v8 w=9.42 l=1.28 nf=2
xr a b b sky130_fd_pr__res_high_po w=1.2 l=5.68
xs a b small wn=3.42
.ends big

.subckt small a b wn=1.42
xn a b b b sky130_fd_pr__nfet_01v8 w={wn} l={0.2+0.08}
xc a b sky130_fd_pr__cap_mim_m3_1 w=4 l=9
cw a b 1f
.ends small

.subckt chip a b
xone   a b big
xtwo   a b small
xthree a b small
xdec   a b sky130_fd_pr__cap_mim_m3_1 w=40 l=20
vsup   a 0 1
.ends chip
