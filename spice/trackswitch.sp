.subckt trackswitch IN OUT WE WEB VDDA VSSA
* Ratings held by the switch_stress bench, from the SG13G2 Process Specification, sections 2.4 and 2.5
* (HV-NMOS, HV-PMOS): VGS at most 3.3 V for L of at least 0.6 um (nmos) and 0.5 um (pmos), BVDSS at
* least 5.3 V, junction breakdown 12 V. Lengths are at those minimums.

* SWITCH PAIR
* The nmos gate rides the input at IN + Vb while tracking, Vb about 0.9 VDDA. The pmos gate is WEB, so
* its conductance rises with the level where the booted nmos's falls (body effect), and its share
* cancels the nmos's own rising-against-falling asymmetry. Both are twice the first cut's widths
* (2 um and 1.3 um, 1.1 kohm): the held-sine error goes as the square of the time constant, and the
* first cut missed 0.3 mV at ss, ff and sf in the slice (doc/failures.md, attempt 3 of the held sine).
* Pair's resistance at 1.6 / 2.1 / 2.6 V (make tables): tt 567 / 549 / 537, ss 498 / 489 / 489,
* ff 693 / 667 / 644, sf 884 / 844 / 812, fs 446 / 437 / 435 ohm: 2.1 to 8.5 % over the range, not
* flat on purpose; a pmos that flattens it leaves the nmos's asymmetry as even error. One half's
* held-sine even error, schematic (make tables): +0.07 tt, +0.06 ss, -0.01 ff, +0.17 sf, -0.02 fs mV.
XN OUT GN IN VSSA sg13_hv_nmos w=4u l=0.6u ng=1               ; 549 ohm with the pmos at 2.1 V, tt
XP OUT WEB IN VDDA sg13_hv_pmos w=2.6u l=0.5u ng=1            ; even error within 0.17 mV, every corner

* BOOT CAPACITOR
* Charged to VDDA while the cell holds, then shared with GN's gate load when tracking starts: the
* reference half's gate rides 2.76 V (ss) to 3.20 V (ff) above VREF at its peak (switch_stress bench).
* Its plate scales with the nmos's gate (8 um with the 2 um nmos). A 9 um plate on the 2 um nmos gave
* 3.33 V gate to drain at ss on a full-scale step (Vb plus the 1 V that the hold node still lags).
XCB TN BN cap_cmim w=11.31u l=11.31u                          ; about 190 fF, twice the area of the 8 um one
XMC TN GN VDDA W sg13_hv_pmos w=0.5u l=0.5u ng=1               ; recharges TN in the 350 ns hold; at 1 um the
* slice's held-sine error at sf rose from 0.228 to 0.320 mV (its gate loads GN; doc/failures.md)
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
* XMC's VDDA diffusion by 0.31 V at ss and 0.46 V at ff (switch_stress bench). At 0.5 um with the
* 190 fF plate they let it reach 0.277 V at ff; at 1 um the largest forward bias is 0.217 V.
XMWA W TN VDDA W sg13_hv_pmos w=1u l=0.5u ng=1
XMWB W VDDA TN W sg13_hv_pmos w=1u l=0.5u ng=1

* GATE OFF
* GN comes down from up to 5.8 V (ff) through a cascode, so neither device sees more than BVDSS.
XMGC GN VDDA Y VSSA sg13_hv_nmos w=0.5u l=0.6u ng=1
XMGL Y WEB VSSA VSSA sg13_hv_nmos w=0.5u l=0.6u ng=1
.ends trackswitch
