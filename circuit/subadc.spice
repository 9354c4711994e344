* ==============================================================================
* subadc.spice  1.5-bit sub-ADC with thresholds at +-Vref/4
* ==============================================================================
.subckt subadc inp inn vrefp vrefn vcm track latch dp dz dn ch cl vdd vss

* comparators
xhigh inp inn vrefp vrefn vcm track latch ch chb vdd vss comparator_quarter
xlow  inp inn vrefn vrefp vcm track latch cl clb vdd vss comparator_quarter

* ------------------------------------------------------------------------------
* Decision decode
* ------------------------------------------------------------------------------
* The code is read from chb and clb alone, so that dp, dz and dn stay one-hot
* for any pair of comparator outputs, including both low at power-up.
*   dp = !chb, dz = chb & !clb, dn = chb & clb
xdp chb dp vdd vss inv wn=0.84 wp=1.68
xdz dp clb dz vdd vss nor2 wn=0.84 wp=1.68
xdn dp dz dn vdd vss nor2 wn=0.84 wp=1.68
.ends subadc
