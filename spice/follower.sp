.subckt follower HOLD VBN WE RSEL CSEL BUS VDDA VSSA
* FIRST FOLLOWER
XSF1 VDDA HOLD S1 VSSA sg13_hv_nmos w=20u l=2u ng=2           ; gm/ID table, tt: 19 at 0.1 uA/um, gain 0.82
XSINK S1 VBN VSSA VSSA sg13_hv_nmos w=2u l=4u ng=1            ; gm/ID table, tt: 6.4, Vdsat 0.26 V against Vds 0.78 V at 1.6 V in

* BOOST WHILE TRACKING
* Ten sink units behind a WE switch; the switch opens on the same WE edge as the gate.
XBOOSTSW S1 WE BOOSTD VSSA sg13_hv_nmos w=2u l=0.45u ng=1
XBOOST BOOSTD VBN VSSA VSSA sg13_hv_nmos w=20u l=4u ng=10

* SECOND FOLLOWER
XSF2 DRAIN2 S1 BUS BUS sg13_hv_pmos w=40u l=0.4u ng=4         ; gm/ID table, fs: Vsg 1.03 V at 216 uA, bus 2.63 V at 2.6 V in

* ROW AND COLUMN SELECT
XRSEL DRAIN2 RSEL MIDDLE VSSA sg13_hv_nmos w=8u l=0.45u ng=2
XCSEL MIDDLE CSEL VSSA VSSA sg13_hv_nmos w=8u l=0.45u ng=2
.ends follower
