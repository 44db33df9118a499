.subckt cell VIN VREF WE WEB VBN RSEL CSEL BUSS BUSR VDDA VSSA
* SIGNAL HALF
* The pmos drain's gate-edge junction leaks about 2 pA/V per um at 125 C toward VDDA, so its width sets the droop.
XNS HS WE VIN VSSA sg13_hv_nmos w=4u l=0.45u ng=2           ; 54 MHz at ss with the pmos (bandwidth bench)
XPS HS WEB VIN VDDA sg13_hv_pmos w=4u l=0.4u ng=2            ; 0.49 mV droop at ff, 125 C (droop bench, extracted slice)
XCS HS VSSA cap_cmim w=25.77u l=25.77u                        ; 1.00 pF with the plate's perimeter
XFS HS VBN WE RSEL CSEL BUSS VDDA VSSA follower

* REFERENCE HALF
XNR HR WE VREF VSSA sg13_hv_nmos w=4u l=0.45u ng=2
XPR HR WEB VREF VDDA sg13_hv_pmos w=4u l=0.4u ng=2
XCR HR VSSA cap_cmim w=25.77u l=25.77u
XFR HR VBN WE RSEL CSEL BUSR VDDA VSSA follower
.ends cell
