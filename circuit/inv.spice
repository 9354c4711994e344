* ==============================================================================
* inv.spice  static CMOS inverter
* ==============================================================================
.subckt inv a y vdd vss wn=0.42 wp=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*wp+0.58} pd={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*wn+0.58} pd={2*wn+0.58}
.ends inv
