* ==============================================================================
* area_two_blocks_swapped.spice  the two blocks in the other order
* ==============================================================================
.subckt small a b wn=1.42
cw a b 1f
xc a b sky130_fd_pr__cap_mim_m3_1 w=4 l=9
xn a b b b sky130_fd_pr__nfet_01v8 w={wn} l={0.2+0.08}
.ends small

.subckt big a b
xs a b small wn=3.42
xr a b b sky130_fd_pr__res_high_po w=1.2 l=5.68
xm a b b b sky130_fd_pr__pfet_01v8 w=9.42 l=1.28 nf=2
.ends big

.subckt chip a b
vsup   a 0 1
xdec   a b sky130_fd_pr__cap_mim_m3_1 w=40 l=20
xthree a b small
xtwo   a b small
xone   a b big
.ends chip
