* differential hold droop over 100 us with the input moving
.include ../spice/slice.sp
.include busload.sp

* SUPPLIES AND BIAS
* Bias block stand-in: IBIAS into a diode of five mirror units
VDDA VDDA 0 {vdd}
VREF VREF 0 2.1
IBIAS VBP 0 10u
XBIAS1 VBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XBIAS2 VBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XBIAS3 VBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XBIAS4 VBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XBIAS5 VBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u

* READOUT STAND-IN
* 200 uA sources and 10 kohm rsil into a 1.9 V virtual ground until the readout lands
XSOURCES BUSS VBP VDDA VDDA sg13_hv_pmos w=200u l=4u ng=20
XSOURCER BUSR VBP VDDA VDDA sg13_hv_pmos w=200u l=4u ng=20
XINPUTS BUSS VGROUND 0 rsil w=1u l=1442u
XINPUTR BUSR VGROUND 0 rsil w=1u l=1442u
VGROUND VGROUND 0 1.9

* OTHER CELLS ON THE BUSES
XREPLICA VREF VBP VBNLOAD VDDA 0 replica
XLOAD BUSS BUSR VBNLOAD VDDA 0 busload

* INPUT
* Cells 0, 1 and 2 sample 1.6, 2.1 and 2.6 V, then a full-scale 1 MHz sine runs through the hold.
VLEVEL LEVEL 0 pwl(0 1.6 105n 1.6 110n 2.1 205n 2.1 210n 2.6 300n 2.6 305n 2.1)
VSINE SOURCE LEVEL sin(0 0.5 1Meg 310n)
RSOURCE SOURCE VIN 200

* WRITE
* Cells 0 to 2 track from the start, so the operating point sets their hold nodes.
VWE0 WE0 0 pwl(0 {vdd} 100n {vdd} 100.3n 0)
VWEB0 WEB0 0 pwl(0 0 100n 0 100.3n {vdd})
VWE1 WE1 0 pwl(0 {vdd} 200n {vdd} 200.3n 0)
VWEB1 WEB1 0 pwl(0 0 200n 0 200.3n {vdd})
VWE2 WE2 0 pwl(0 {vdd} 300n {vdd} 300.3n 0)
VWEB2 WEB2 0 pwl(0 0 300n 0 300.3n {vdd})
VOFF OFF 0 0
XDUT VIN VREF WE0 WE1 WE2 OFF WEB0 WEB1 WEB2 VDDA OFF OFF OFF OFF OFF VBP BUSS BUSR VDDA 0 slice

.tran 10n 100.4u
.control
save v(xdut.xc0.hs) v(xdut.xc0.hr) v(xdut.xc1.hs) v(xdut.xc1.hr) v(xdut.xc2.hs) v(xdut.xc2.hr)
run
let held0 = v(xdut.xc0.hs) - v(xdut.xc0.hr)
let held1 = v(xdut.xc1.hs) - v(xdut.xc1.hr)
let held2 = v(xdut.xc2.hs) - v(xdut.xc2.hr)
meas tran start0 find held0 at=120n
meas tran end0 find held0 at=100.12u
meas tran start1 find held1 at=220n
meas tran end1 find held1 at=100.22u
meas tran start2 find held2 at=320n
meas tran end2 find held2 at=100.32u
let change0 = abs(end0 - start0) * 1e3
let change1 = abs(end1 - start1) * 1e3
let change2 = abs(end2 - start2) * 1e3
echo "change at 1.6 V $&change0 mV, 2.1 V $&change1 mV, 2.6 V $&change2 mV"
let droop_mv = change0
if change1 > droop_mv
  let droop_mv = change1
end
if change2 > droop_mv
  let droop_mv = change2
end
echo "droop_mv = $&droop_mv"
.endc
.end
