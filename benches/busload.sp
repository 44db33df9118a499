* The other 60 cells on the buses, deselected, as real devices. Sixty identical followers in
* parallel are one follower with every width and finger count sixty times the cell's (sizes as in
* spice/follower.sp), which keeps the slice benches fast. Their hold nodes sit at mid-scale.
.subckt busload BUSS BUSR VBN VDDA VSSA
VHOLD HOLD VSSA 2.1
XSIGNAL HOLD VBN VSSA VSSA VSSA BUSS VDDA VSSA busload_half
XREFERENCE HOLD VBN VSSA VSSA VSSA BUSR VDDA VSSA busload_half

* BUS WIRES
* 64 cells of 30 um pitch, 1.9 mm at 0.15 fF/um
XWIRESIG BUSS VSSA cparasitic c=290f
XWIREREF BUSR VSSA cparasitic c=290f
.ends busload

.subckt busload_half HOLD VBN WE RSEL CSEL BUS VDDA VSSA
XSF1 VDDA HOLD S1 VSSA sg13_hv_nmos w=1200u l=2u ng=120
XSINK S1 VBN VSSA VSSA sg13_hv_nmos w=120u l=4u ng=60
XBOOSTSW S1 WE BOOSTD VSSA sg13_hv_nmos w=120u l=0.45u ng=60
XBOOST BOOSTD VBN VSSA VSSA sg13_hv_nmos w=1200u l=4u ng=600
XSF2 DRAIN2 S1 BUS BUS sg13_hv_pmos w=2400u l=0.4u ng=240
XWELL BUS VSSA cparasitic c=1.2p
XRSEL DRAIN2 RSEL MIDDLE VSSA sg13_hv_nmos w=480u l=0.45u ng=120
XCSEL MIDDLE CSEL VSSA VSSA sg13_hv_nmos w=480u l=0.45u ng=120
.ends busload_half
