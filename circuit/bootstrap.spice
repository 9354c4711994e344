* ==============================================================================
* bootstrap.spice  bootstrapped gate drive for input sampling switches
* ==============================================================================
* gate follows vin + vdd while on is high, so a switch nfet whose source is vin
* sees about vdd of gate drive at any input level.
.subckt bootstrap vin gate on onb vdd vss

* boost capacitor, about 8x the gate load of two switch devices
xcb top bottom sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* recharge while off
* pfet body on the boosted node, so no junction forward-biases above vdd
xcharge top gate vdd top sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xground bottom onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* gate discharge, split across two devices to halve the drain stress
xoff1 gate vdd mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.15 ps=2.58 pd=1.3
xoff2 mid onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.15 ad=0.29 ps=1.3 pd=2.58

* boost path while on
xpass gate drive top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtrack bottom gate vin vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* control of the boost path: drive at vdd holds it off, at vss turns it on
xdriveup drive on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xdrivedn drive on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

.ends bootstrap
