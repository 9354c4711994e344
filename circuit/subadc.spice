* ==============================================================================
* subadc.spice  1.5-bit sub-ADC with thresholds at +-Vref/4
* ==============================================================================
.subckt subadc inp inn vrefp vrefn vcm track latch dp dz dn ch cl vdd vss

* comparators
xhigh inp inn vrefp vrefn vcm track latch ch chb vdd vss comparator ratio=0.25
xlow  inp inn vrefn vrefp vcm track latch cl clb vdd vss comparator ratio=0.25

* decision decode
xdp chb dp vdd vss inv wn=0.84 wp=1.68
xdn cl dn vdd vss inv wn=0.84 wp=1.68
xdz clb ch dz vdd vss nor2 wn=0.84 wp=1.68
.ends subadc
