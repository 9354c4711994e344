* placeholder
.subckt bias pd trim0 trim1 trim2 trim3 ib_s1 ib_s2 ib_s3 ib_s4 ib_s5 ib_s6 itest vdd vss
r1 vdd vss 1meg
.ends bias
