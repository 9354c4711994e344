* ==============================================================================
* settling_drive.spice  full-scale input and DAC code of the settling benches
* ==============================================================================
* The sample of period k is -0.8 V differential for even k and +0.8 V for odd
* k, and each input edge falls half a period before its sampling edge. The
* amplify of period k + 1 takes that sample with the DAC at dn for a negative
* sample and at dp for a positive one, so every amplify drives the residue to
* the other full-scale end, 0.8 V differential, and switches the DAC from one
* reference to the other. The code moves 10 ns into phase 1, like a decision.
* period and tclock are the deck's own parameters.
.subckt settling_drive vinp vinn dp dz dn vdd vss

* input, 50 ohm a side
vinps  inp_src  vss  pulse(1.3 0.5 {tclock+0.5*period} 1n 1n {period-1n} {2*period})
vinns  inn_src  vss  pulse(0.5 1.3 {tclock+0.5*period} 1n 1n {period-1n} {2*period})
rinp   inp_src  vinp 50
rinn   inn_src  vinn 50

* DAC code
vdps   dp_src   vss  pulse({vdd} 0 {tclock+period+10n} 1n 1n {period-1n} {2*period})
vdns   dn_src   vss  pulse(0 {vdd} {tclock+period+10n} 1n 1n {period-1n} {2*period})
rdp    dp_src   dp   50
rdn    dn_src   dn   50
rdz    dz       vss  50
.ends settling_drive
