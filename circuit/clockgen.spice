* ==============================================================================
* clockgen.spice  two-phase non-overlapping clock generator
* ==============================================================================
.subckt clockgen clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb pm pmb pp ppb pdx pdxb vdd vss gapl=0.95 leadl=0.92

* ------------------------------------------------------------------------------
* Input gate and buffer
* ------------------------------------------------------------------------------
* pd forces clock_n low, which holds phase 1 on and phase 2 off.
xgate    clk pd clock_n vdd vss nor2 wn=0.84 wp=3.36
xbuffer  clock_n clock vdd vss inv wn=1 wp=2.5

* wire loads
cwclockn clock_n  vss 5f
cwclock  clock    vss 5f
cwlate1  late1    vss 4f
cwlate2  late2    vss 4f
cwphase1 phase1_n vss 3f
cwphase2 phase2_n vss 3f
cwppclk  pp_clock vss 3f

* ------------------------------------------------------------------------------
* Non-overlap core
* ------------------------------------------------------------------------------
xcore1   clock_n late2 early1 vdd vss nor2 wn=1 wp=4
xcore2   clock late1 early2 vdd vss nor2 wn=1 wp=4

* gap delay, fed back from the loaded outputs
xgap1p   late1_mid p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l={gapl} as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgap1n   late1_mid p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={gapl} as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgap1q   late1 late1_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l={gapl} as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgap1m   late1 late1_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={gapl} as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgap2p   late2_mid p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l={gapl} as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgap2n   late2_mid p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={gapl} as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgap2q   late2 late2_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l={gapl} as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xgap2m   late2 late2_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={gapl} as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* ------------------------------------------------------------------------------
* Early-edge delay
* ------------------------------------------------------------------------------
xlead1p  lead1_mid early1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l={leadl} as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlead1n  lead1_mid early1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={leadl} as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlead1q  lead1 lead1_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l={leadl} as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlead1m  lead1 lead1_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={leadl} as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlead2p  lead2_mid early2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l={leadl} as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlead2n  lead2_mid early2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={leadl} as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlead2q  lead2 lead2_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l={leadl} as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlead2m  lead2 lead2_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={leadl} as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* late phases stay on until the delayed copy falls
xlate1   early1 lead1 phase1_n vdd vss nor2 wn=1.5 wp=6
xlate2   early2 lead2 phase2_n vdd vss nor2 wn=1.5 wp=6

* ------------------------------------------------------------------------------
* Phase drivers
* ------------------------------------------------------------------------------
* Pull-ups at L = 0.18 um: at L = 0.15 um the pfet leaks about 150 nA/um at ff
* and 125 C, which in power-down would put about 20 uA through the drivers whose
* outputs sit low.
* phase 1
xp1ap    p1_a      phase1_n     vdd vdd sky130_fd_pr__pfet_01v8 w=3    l=0.18 as=0.87 ad=0.87 ps=6.58 pd=6.58
xp1an    p1_a      phase1_n     vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp1bp    p1_b      p1_a         vdd vdd sky130_fd_pr__pfet_01v8 w=12   l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xp1bn    p1_b      p1_a         vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp1cp    p1        p1_b         vdd vdd sky130_fd_pr__pfet_01v8 w=48   l=0.18 as=13.92 ad=13.92 ps=96.58 pd=96.58
xp1cn    p1        p1_b         vss vss sky130_fd_pr__nfet_01v8 w=16   l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
xp1bdp   p1b_d     phase1_n     vdd vdd sky130_fd_pr__pfet_01v8 w=6    l=0.18 as=1.74 ad=1.74 ps=12.58 pd=12.58
xp1bdn   p1b_d     phase1_n     vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp1bep   p1b       p1b_d        vdd vdd sky130_fd_pr__pfet_01v8 w=48   l=0.18 as=13.92 ad=13.92 ps=96.58 pd=96.58
xp1ben   p1b       p1b_d        vss vss sky130_fd_pr__nfet_01v8 w=16   l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58

* phase 2
xp2ap    p2_a      phase2_n     vdd vdd sky130_fd_pr__pfet_01v8 w=3    l=0.18 as=0.87 ad=0.87 ps=6.58 pd=6.58
xp2an    p2_a      phase2_n     vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp2bp    p2_b      p2_a         vdd vdd sky130_fd_pr__pfet_01v8 w=12   l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xp2bn    p2_b      p2_a         vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp2cp    p2        p2_b         vdd vdd sky130_fd_pr__pfet_01v8 w=48   l=0.18 as=13.92 ad=13.92 ps=96.58 pd=96.58
xp2cn    p2        p2_b         vss vss sky130_fd_pr__nfet_01v8 w=16   l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
xp2bdp   p2b_d     phase2_n     vdd vdd sky130_fd_pr__pfet_01v8 w=6    l=0.18 as=1.74 ad=1.74 ps=12.58 pd=12.58
xp2bdn   p2b_d     phase2_n     vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp2bep   p2b       p2b_d        vdd vdd sky130_fd_pr__pfet_01v8 w=48   l=0.18 as=13.92 ad=13.92 ps=96.58 pd=96.58
xp2ben   p2b       p2b_d        vss vss sky130_fd_pr__nfet_01v8 w=16   l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58

* early phase 1
xe1p     phase1e_n early1       vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xe1n     phase1e_n early1       vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp1eap   p1e_a     phase1e_n    vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xp1ean   p1e_a     phase1e_n    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp1ebp   p1e_b     p1e_a        vdd vdd sky130_fd_pr__pfet_01v8 w=3    l=0.18 as=0.87 ad=0.87 ps=6.58 pd=6.58
xp1ebn   p1e_b     p1e_a        vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp1ecp   p1e       p1e_b        vdd vdd sky130_fd_pr__pfet_01v8 w=12   l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xp1ecn   p1e       p1e_b        vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp1ebdp  p1eb_d    phase1e_n    vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.18 as=0.435 ad=0.435 ps=3.58 pd=3.58
xp1ebdn  p1eb_d    phase1e_n    vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xp1ebep  p1eb      p1eb_d       vdd vdd sky130_fd_pr__pfet_01v8 w=12   l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xp1eben  p1eb      p1eb_d       vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* early phase 2
xe2p     phase2e_n early2       vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xe2n     phase2e_n early2       vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp2eap   p2e_a     phase2e_n    vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xp2ean   p2e_a     phase2e_n    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp2ebp   p2e_b     p2e_a        vdd vdd sky130_fd_pr__pfet_01v8 w=3    l=0.18 as=0.87 ad=0.87 ps=6.58 pd=6.58
xp2ebn   p2e_b     p2e_a        vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp2ecp   p2e       p2e_b        vdd vdd sky130_fd_pr__pfet_01v8 w=12   l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xp2ecn   p2e       p2e_b        vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp2ebdp  p2eb_d    phase2e_n    vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.18 as=0.435 ad=0.435 ps=3.58 pd=3.58
xp2ebdn  p2eb_d    phase2e_n    vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xp2ebep  p2eb      p2eb_d       vdd vdd sky130_fd_pr__pfet_01v8 w=12   l=0.18 as=3.48 ad=3.48 ps=24.58 pd=24.58
xp2eben  p2eb      p2eb_d       vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* master switch: p1 or p2e
xpm      phase1_n phase2e_n pm_d vdd vss nand2 wn=0.84 wp=0.84
xpmap    pm_a      pm_d         vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xpman    pm_a      pm_d         vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpmop    pm        pm_a         vdd vdd sky130_fd_pr__pfet_01v8 w=4.5  l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xpmon    pm        pm_a         vss vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xpmbop   pmb       pm_d         vdd vdd sky130_fd_pr__pfet_01v8 w=4.5  l=0.18 as=1.305 ad=1.305 ps=9.58 pd=9.58
xpmbon   pmb       pm_d         vss vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58

* ------------------------------------------------------------------------------
* Ping-pong divider
* ------------------------------------------------------------------------------
* Clocked by the loaded p2 output, because the capshare select gates must not
* see pp move while p2 is high. The first inverter is skewed (strong nfet, long
* pfet) so that it trips only when p2 is near the bottom of its fall.
xppclkp  pp_clock_n p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xppclkm  pp_clock_n p2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xppclk   pp_clock_n pp_clock vdd vss inv wn=0.42 wp=1.05

xppmn    pp_hold pp_clock pp_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xppmp    pp_hold pp_clock_n pp_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xppm     pp_master pd pp_master_n vdd vss nor2 wn=0.42 wp=1.68
xppmf    pp_master_n pp_master_f vdd vss inv wn=0.42 wp=0.84
xppfn    pp_master_f pp_clock_n pp_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xppfp    pp_master_f pp_clock pp_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

xppsn    pp_master_n pp_clock_n pp_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xppsp    pp_master_n pp_clock pp_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpps     pp_slave pp_slave_n vdd vss inv wn=0.84 wp=1.68
xppsf    pp_slave_n pp_hold vdd vss inv wn=0.84 wp=1.68
xpphn    pp_hold pp_clock pp_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpphp    pp_hold pp_clock_n pp_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* pp and ppb drivers sized so both settle inside the gap before p1 rises
xppap    pp_a      pp_hold      vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
xppan    pp_a      pp_hold      vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xppop    pp        pp_a         vdd vdd sky130_fd_pr__pfet_01v8 w=9    l=0.18 as=2.61 ad=2.61 ps=18.58 pd=18.58
xppon    pp        pp_a         vss vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xppbap   ppb_a     pp_slave_n   vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
xppban   ppb_a     pp_slave_n   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xppbop   ppb       ppb_a        vdd vdd sky130_fd_pr__pfet_01v8 w=9    l=0.18 as=2.61 ad=2.61 ps=18.58 pd=18.58
xppbon   ppb       ppb_a        vss vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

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

xpdxap   pdx_a     hold2        vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xpdxan   pdx_a     hold2        vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdxop   pdx       pdx_a        vdd vdd sky130_fd_pr__pfet_01v8 w=6    l=0.18 as=1.74 ad=1.74 ps=12.58 pd=12.58
xpdxon   pdx       pdx_a        vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpdxbap  pdxb_a    hold2_slave_f vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
xpdxban  pdxb_a    hold2_slave_f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdxbop  pdxb      pdxb_a       vdd vdd sky130_fd_pr__pfet_01v8 w=6    l=0.18 as=1.74 ad=1.74 ps=12.58 pd=12.58
xpdxbon  pdxb      pdxb_a       vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends clockgen
