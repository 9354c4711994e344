* ==============================================================================
* comparator_half.spice  comparator with its threshold at Vref/2
* ==============================================================================
* Two reference units a side against the four input units of the core.
.subckt comparator_half inp inn refp refn vcm track latch outp outn vdd vss
xcore inp inn refp refn vcm track latch outp outn xp xn brp brn vdd vss comparator

* reference units, the 2 um unit of the core
xcrp1 xp brp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcrp2 xp brp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcrn1 xn brn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcrn2 xn brn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends comparator_half
