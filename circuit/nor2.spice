* ==============================================================================
* nor2.spice  two-input NOR gate
* ==============================================================================
.subckt nor2 a b y vdd vss wn=0.42 wp=1.68
* series stack, shared diffusion in the middle
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.15*wp} ps={2*wp+0.58} pd={wp+0.3}
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.15*wp} ad={0.29*wp} ps={wp+0.3} pd={2*wp+0.58}

xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*wn+0.58} pd={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*wn+0.58} pd={2*wn+0.58}
.ends nor2
