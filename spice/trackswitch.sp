.subckt trackswitch IN OUT WE WEB VDDA VSSA
* Ratings held by the switch_stress bench, from the SG13G2 Process Specification, sections 2.4 and 2.5
* (HV-NMOS, HV-PMOS): VGS at most 3.3 V for L of at least 0.6 um (nmos) and 0.5 um (pmos), BVDSS at
* least 5.3 V, junction breakdown 12 V. Lengths are at those minimums.

* SWITCH PAIR
* The nmos gate rides the input at IN + Vb while tracking, Vb about 0.87 VDDA. The pmos gate is WEB, so
* its conductance rises with the level where the booted nmos's falls (body effect), and its share
* cancels the nmos's own rising-against-falling asymmetry: held-sine even error 0.01 mV at tt, -0.27 to
* +0.38 mV over the corners (one half, schematic). Both tables: make tables (tables/switch.py).
* Pair's resistance at 1.6 / 2.1 / 2.6 V (make tables): tt 1184 / 1139 / 1108, ss 1001 / 973 / 966,
* ff 1480 / 1417 / 1361, sf 1873 / 1777 / 1699, fs 909 / 881 / 869 ohm. It is not flat: a 0.65 um pmos
* makes it flat (0.3 % at tt, 2.4 % at ss) and leaves +0.4 to +2.3 mV of even error.
XN OUT GN IN VSSA sg13_hv_nmos w=2u l=0.6u ng=1               ; 1.14 kohm with the pmos at 2.1 V, tt
XP OUT WEB IN VDDA sg13_hv_pmos w=1.3u l=0.5u ng=1            ;  even error through zero at tt

* BOOT CAPACITOR
* Charged to VDDA while the cell holds; shared with GN's 15 fF when tracking starts, so Vb is 0.87 VDDA
* and GN follows IN to 0.87 of its swing. A 9 um plate gave 3.33 V gate to drain at ss on a full-scale
* step (Vb plus the 1 V that the hold node still lags).
XCB TN BN cap_cmim w=8u l=8u                                  ; 96 fF
XMC TN GN VDDA W sg13_hv_pmos w=0.5u l=0.5u ng=1               ; recharges TN in the 350 ns hold
XMBL BN WEB VSSA VSSA sg13_hv_nmos w=1u l=0.6u ng=1
XMBI BN GN IN VSSA sg13_hv_nmos w=0.5u l=0.6u ng=1             ; booted, so the bottom plate follows IN to 2.6 V
* BN follows IN from the first edge, before GN is up: without it BN dipped to -0.44 V at ff while GN
* charged from the plate
XMBW BN WE IN VSSA sg13_hv_nmos w=0.5u l=0.6u ng=1

* TOP PLATE TO GATE
XMTG GN X TN W sg13_hv_pmos w=1u l=0.5u ng=1
XMXU X WE VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1
XMXB X WE BN VSSA sg13_hv_nmos w=0.5u l=0.6u ng=1

* WELL OF THE TOP PLATE'S PMOS
* The well takes the higher of TN and VDDA. Tied to TN alone it let TN's dip at hold forward-bias
* XMC's VDDA diffusion by 0.31 V at ss and 0.46 V at ff (switch_stress bench).
XMWA W TN VDDA W sg13_hv_pmos w=0.5u l=0.5u ng=1
XMWB W VDDA TN W sg13_hv_pmos w=0.5u l=0.5u ng=1

* GATE OFF
* GN comes down from up to 5.7 V (ff) through a cascode, so neither device sees more than BVDSS.
XMGC GN VDDA Y VSSA sg13_hv_nmos w=0.5u l=0.6u ng=1
XMGL Y WEB VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u ng=1
.ends trackswitch
