* ==============================================================================
* stage.spice  1.5-bit pipeline stage of stages 2 to 6
* ==============================================================================
* ps is the sampling phase and pa the amplifying phase of this stage.
.subckt stage inp inn vrefp vrefn vcm outp outn ch cl
+ ps psb pse pa pab ibias pdx pdxb vdd vss

xsubadc  inp inn vrefp vrefn vcm pse pa dp dz dn ch cl vdd vss subadc

xmdac    inp inn vrefp vrefn vcm sump sumn outp outn dp dz dn
+        ps psb pse pa pab vdd vss mdac

* the outp feedback capacitor sits on sump, so sump is the inverting input
xopamp   sumn sump outp outn vcm ibias ps psb pa pab pdx pdxb vdd vss opamp2
.ends stage
