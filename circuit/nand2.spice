* ==============================================================================
* nand2.spice  two-input NAND gate
* ==============================================================================
.subckt nand2 a b y vdd vss wn=0.84 wp=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*wp+0.58} pd={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={0.29*wp} ad={0.29*wp} ps={2*wp+0.58} pd={2*wp+0.58}

* series stack, shared diffusion in the middle
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.15*wn} ad={0.29*wn} ps={wn+0.3} pd={2*wn+0.58}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.15*wn} ps={2*wn+0.58} pd={wn+0.3}
.ends nand2
