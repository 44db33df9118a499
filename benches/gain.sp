* gain of one cell, written and read at two DC levels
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
* 1.85 V for the first write, 2.35 V for the second
VSOURCE SOURCE 0 pwl(0 1.85 450n 1.85 500n 2.35)
RSOURCE SOURCE VIN 200

* WRITE AND READ
* Cell 0 samples at 200 ns and 900 ns and is read from 250 ns and 950 ns; cells 1 to 3 hold.
VWE WE 0 pwl(0 0 20n 0 20.3n {vdd} 200n {vdd} 200.3n 0 720n 0 720.3n {vdd} 900n {vdd} 900.3n 0)
VWEB WEB 0 pwl(0 {vdd} 20n {vdd} 20.3n 0 200n 0 200.3n {vdd} 720n {vdd} 720.3n 0 900n 0 900.3n {vdd})
VSELECT SELECT 0 pwl(0 0 250n 0 250.3n {vdd} 680n {vdd} 680.3n 0 950n 0 950.3n {vdd})
VOFF OFF 0 0
XDUT VIN VREF WE OFF OFF OFF WEB VDDA VDDA VDDA SELECT SELECT OFF OFF OFF VBP BUSS BUSR VDDA 0 slice

.tran 2n 1.4u
.control
save v(buss) v(busr)
run
meas tran low_s find v(buss) at=650n
meas tran low_r find v(busr) at=650n
meas tran high_s find v(buss) at=1350n
meas tran high_r find v(busr) at=1350n
let cell_gain = ((high_s - high_r) - (low_s - low_r)) / 0.5
echo "cell_gain = $&cell_gain"
.endc
.end
