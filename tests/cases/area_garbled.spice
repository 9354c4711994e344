* ==============================================================================
* area_garbled.spice  instance with a node after its parameters
* ==============================================================================
.subckt chip a b
xn a b w=1 b b sky130_fd_pr__nfet_01v8 l=0.15
.ends chip
