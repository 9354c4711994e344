* ==============================================================================
* clockgen.spice  two-phase non-overlapping clock generator
* ==============================================================================
.subckt clockgen clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb pm pmb pp ppb pdx pdxb vdd vss

* ------------------------------------------------------------------------------
* Input gate and buffer
* ------------------------------------------------------------------------------
* pd forces clock_n low, which holds phase 1 on and phase 2 off.
xgate    clk pd clock_n vdd vss nor2 wn=0.84 wp=3.36
xbuffer  clock_n clock vdd vss inv wn=1 wp=2.5

* ------------------------------------------------------------------------------
* Non-overlap core
* ------------------------------------------------------------------------------
xcore1   clock_n late2 early1 vdd vss nor2 wn=1 wp=4
xcore2   clock late1 early2 vdd vss nor2 wn=1 wp=4

* gap delay, fed back from the loaded outputs
xgap1p   late1_mid p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=GAPL as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgap1n   late1_mid p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=GAPL as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgap1q   late1 late1_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=GAPL as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgap1m   late1 late1_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=GAPL as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgap2p   late2_mid p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=GAPL as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgap2n   late2_mid p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=GAPL as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgap2q   late2 late2_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=GAPL as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgap2m   late2 late2_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=GAPL as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* ------------------------------------------------------------------------------
* Early lead
* ------------------------------------------------------------------------------
xlead1p  lead1_mid early1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=LEADL as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlead1n  lead1_mid early1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=LEADL as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlead1q  lead1 lead1_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=LEADL as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlead1m  lead1 lead1_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=LEADL as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlead2p  lead2_mid early2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=LEADL as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlead2n  lead2_mid early2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=LEADL as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlead2q  lead2 lead2_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=LEADL as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlead2m  lead2 lead2_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=LEADL as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* late phases stay on until the delayed copy falls
xlate1   early1 lead1 phase1_n vdd vss nor2 wn=1.5 wp=6
xlate2   early2 lead2 phase2_n vdd vss nor2 wn=1.5 wp=6
xearly1  early1 phase1e_n vdd vss inv wn=0.42 wp=1.68
xearly2  early2 phase2e_n vdd vss inv wn=0.42 wp=1.68

* ------------------------------------------------------------------------------
* Phase drivers
* ------------------------------------------------------------------------------
xp1a     phase1_n p1_a vdd vss inv wn=1 wp=2.5
xp1b     p1_a p1_b vdd vss inv wn=4 wp=10
xp1c     p1_b p1 vdd vss inv wn=16 wp=40
xp1bd    phase1_n p1b_d vdd vss inv wn=2 wp=5
xp1be    p1b_d p1b vdd vss inv wn=16 wp=40

xp2a     phase2_n p2_a vdd vss inv wn=1 wp=2.5
xp2b     p2_a p2_b vdd vss inv wn=4 wp=10
xp2c     p2_b p2 vdd vss inv wn=16 wp=40
xp2bd    phase2_n p2b_d vdd vss inv wn=2 wp=5
xp2be    p2b_d p2b vdd vss inv wn=16 wp=40

xp1ea    phase1e_n p1e_a vdd vss inv wn=0.42 wp=1.05
xp1eb    p1e_a p1e_b vdd vss inv wn=1 wp=2.5
xp1ec    p1e_b p1e vdd vss inv wn=4 wp=10
xp1ebd   phase1e_n p1eb_d vdd vss inv wn=0.5 wp=1.25
xp1ebe   p1eb_d p1eb vdd vss inv wn=4 wp=10

xp2ea    phase2e_n p2e_a vdd vss inv wn=0.42 wp=1.05
xp2eb    p2e_a p2e_b vdd vss inv wn=1 wp=2.5
xp2ec    p2e_b p2e vdd vss inv wn=4 wp=10
xp2ebd   phase2e_n p2eb_d vdd vss inv wn=0.5 wp=1.25
xp2ebe   p2eb_d p2eb vdd vss inv wn=4 wp=10

* master switch: p1 or p2e
xpm      phase1_n phase2e_n pm_d vdd vss nand2 wn=0.84 wp=0.84
xpma     pm_d pm_a vdd vss inv wn=0.42 wp=1.05
xpmb     pm_a pm vdd vss inv wn=1.5 wp=3.75
xpmbb    pm_d pmb vdd vss inv wn=1.5 wp=3.75

* ------------------------------------------------------------------------------
* Ping-pong divider
* ------------------------------------------------------------------------------
* Clocked by the loaded p2e output, so pp can only move after p2e has fallen.
xppclk   p2e pp_clock_n vdd vss inv wn=0.42 wp=1.05

xppmn    pp_hold p2e pp_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xppmp    pp_hold pp_clock_n pp_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xppm     pp_master pd pp_master_n vdd vss nor2 wn=0.42 wp=1.68
xppmf    pp_master_n pp_master_f vdd vss inv wn=0.42 wp=0.84
xppfn    pp_master_f pp_clock_n pp_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xppfp    pp_master_f p2e pp_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

xppsn    pp_master_n pp_clock_n pp_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xppsp    pp_master_n p2e pp_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpps     pp_slave pp_slave_n vdd vss inv wn=0.42 wp=0.84
xppsf    pp_slave_n pp_hold vdd vss inv wn=0.42 wp=0.84
xpphn    pp_hold p2e pp_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpphp    pp_hold pp_clock_n pp_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

xppa     pp_hold pp_a vdd vss inv wn=0.42 wp=1.05
xppb     pp_a pp vdd vss inv wn=1.5 wp=3.75
xppba    pp_slave_n ppb_a vdd vss inv wn=0.42 wp=1.05
xppbb    ppb_a ppb vdd vss inv wn=1.5 wp=3.75

* ------------------------------------------------------------------------------
* Power-down extension
* ------------------------------------------------------------------------------
* Two flip-flops on the rising clock, both set by pd, hold pdx one to two
* periods past the release.
xx1mn    pd clock_n hold1_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xx1mp    pd clock hold1_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xx1m     hold1_master pd hold1_master_n vdd vss nor2 wn=0.42 wp=1.68
xx1mf    hold1_master_n hold1_master_f vdd vss inv wn=0.42 wp=0.84
xx1fn    hold1_master_f clock hold1_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xx1fp    hold1_master_f clock_n hold1_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xx1sn    hold1_master_n clock hold1_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xx1sp    hold1_master_n clock_n hold1_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xx1s     hold1_slave hold1 vdd vss inv wn=0.42 wp=0.84
xx1sf    hold1 hold1_slave_f vdd vss inv wn=0.42 wp=0.84
xx1hn    hold1_slave_f clock_n hold1_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xx1hp    hold1_slave_f clock hold1_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

xx2mn    hold1 clock_n hold2_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xx2mp    hold1 clock hold2_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xx2m     hold2_master pd hold2_master_n vdd vss nor2 wn=0.42 wp=1.68
xx2mf    hold2_master_n hold2_master_f vdd vss inv wn=0.42 wp=0.84
xx2fn    hold2_master_f clock hold2_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xx2fp    hold2_master_f clock_n hold2_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xx2sn    hold2_master_n clock hold2_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xx2sp    hold2_master_n clock_n hold2_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xx2s     hold2_slave hold2 vdd vss inv wn=0.42 wp=0.84
xx2sf    hold2 hold2_slave_f vdd vss inv wn=0.42 wp=0.84
xx2hn    hold2_slave_f clock_n hold2_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xx2hp    hold2_slave_f clock hold2_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

xpdxa    hold2 pdx_a vdd vss inv wn=0.42 wp=1.05
xpdx     pdx_a pdx vdd vss inv wn=2 wp=5
xpdxba   hold2_slave_f pdxb_a vdd vss inv wn=0.42 wp=1.05
xpdxb    pdxb_a pdxb vdd vss inv wn=2 wp=5

.ends clockgen
