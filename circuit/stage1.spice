* ==============================================================================
* stage1.spice  first pipeline stage with shared sampling sets
* ==============================================================================
.subckt stage1 vinp vinn vrefp vrefn vcm outp outn ch cl
+ p1 p1b p2 p2b p2e pm pp ppb ibias pdx pdxb vdd vss

* sub-ADC samples the input on the same early edge as the sets
xsubadc  vinp vinn vrefp vrefn vcm p2e p1 dp dz dn ch cl vdd vss subadc

xsets    vinp vinn vrefp vrefn vcm sump sumn outp outn dp dz dn
+        p1 p2 p2b pm pp ppb vdd vss capshare

* the outp feedback capacitor sits on sump, so sump is the inverting input
xopamp   sumn sump outp outn vcm ibias p1 p1b p2 p2b pdx pdxb vdd vss opamp1
.ends stage1
