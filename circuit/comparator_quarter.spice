* ==============================================================================
* comparator_quarter.spice  comparator with its threshold at Vref/4
* ==============================================================================
* One reference unit a side against the four input units of the core.
.subckt comparator_quarter inp inn refp refn vcm track latch outp outn vdd vss
xcore inp inn refp refn vcm track latch outp outn xp xn brp brn vdd vss comparator

* reference units, the 2 um unit of the core
xcrp  xp brp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcrn  xn brn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends comparator_quarter
