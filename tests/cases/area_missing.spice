* ==============================================================================
* area_missing.spice  instance of a subcircuit that is not defined
* ==============================================================================
.subckt small a b
xn a b b b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends small

.subckt chip a b
xone a b small
xtwo a b absent
.ends chip
