* ==============================================================================
* flash.spice  2-bit flash with thresholds at -Vref/2, 0, +Vref/2
* ==============================================================================
* The middle comparator has its references both at vcm, so its threshold is
* zero, and keeps two reference units a side so that it loads the stage 6
* output like the others.
.subckt flash inp inn vrefp vrefn vcm track latch f3 f2 f1 vdd vss
xf3 inp inn vrefp vrefn vcm track latch f3 f3b vdd vss comparator_half
xf2 inp inn vcm   vcm   vcm track latch f2 f2b vdd vss comparator_half
xf1 inp inn vrefn vrefp vcm track latch f1 f1b vdd vss comparator_half
.ends flash
