* ==============================================================================
* tgate.spice  low-threshold transmission gate
* ==============================================================================
* Low-threshold devices: a standard-threshold gate hardly conducts at mid-rail
* in the slow, cold corner.
.subckt tgate a b on onb vdd vss wn=1 wp=2
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*wn+0.58} pd={2*wn+0.58}
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 as={0.29*wp} ad={0.29*wp} ps={2*wp+0.58} pd={2*wp+0.58}
.ends tgate
