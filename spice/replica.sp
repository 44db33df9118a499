.subckt replica VREF VBP VBN VDDA VSSA
* REFERENCE CURRENT
XUNIT CONTROL VBP VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1       ; one 2 uA unit of the bias mirror

* FOLLOWER COPY
* SF1's copy sits between the unit and the sink's copy, so the sink's drain is at SF1's source for VREF.
XSF1 CONTROL VREF SOURCE VSSA sg13_hv_nmos w=20u l=2u ng=2
XSINK SOURCE VBN VSSA VSSA sg13_hv_nmos w=2u l=4u ng=1

* LEVEL SHIFT TO VBN
* The shifter lifts CONTROL about 1 V above VBN, so the copy of SF1 stays saturated; its 2 uA is set by the diode.
XSHIFT VDDA CONTROL VBN VSSA sg13_hv_nmos w=2u l=4u ng=1
XDIODE VBN VBN VSSA VSSA sg13_hv_nmos w=2u l=4u ng=1

* LOOP COMPENSATION
* Dominant pole at CONTROL; the second is VBN with the slice's 88 sink units, 1.3 to 1.6 MHz on the
* extracted slice (replica_loop bench: 58.9 to 64.7 deg of margin over the five corners).
XCOMP CONTROL VSSA cap_cmim w=25.77u l=25.77u
.ends replica
