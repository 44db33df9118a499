* gain of one cell, written and read at two DC levels
.include busload.sp
.include readpath.sp

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VREF vref 0 2.1
IBIAS vdda ibias 10u
VON on 0 {vdd}
VOFF off 0 0

* INPUT
* 1.85 V for the first write, 2.35 V for the second
VSOURCE source 0 pwl(0 1.85 450n 1.85 500n 2.35)
RSOURCE source vin 200

* WRITE AND READ
* Every cell tracks from the start, so the operating point sets its hold nodes. Cell 0 samples at
* 200 ns and 900 ns and is read from 250 ns and 950 ns; cells 1 to 3 close at 10 ns and hold.
VWE we 0 pwl(0 {vdd} 200n {vdd} 200.3n 0 720n 0 720.3n {vdd} 900n {vdd} 900.3n 0)
VWEB web 0 pwl(0 0 200n 0 200.3n {vdd} 720n {vdd} 720.3n 0 900n 0 900.3n {vdd})
VWEOTHER weother 0 pwl(0 {vdd} 10n {vdd} 10.3n 0)
VWEBOTHER webother 0 pwl(0 0 10n 0 10.3n {vdd})
VSELECT select 0 pwl(0 0 250n 0 250.3n {vdd} 680n {vdd} 680.3n 0 950n 0 950.3n {vdd})

* SLICE AND READOUT, MIDDLE GAIN CODE
* The gain is taken at the buses, so the readout's own gain, common to every cell, stays out of it.
XPATH vin vref ibias we weother weother weother web webother webother webother select select off off off off off off on on on on off voutp voutn vdda 0 slicepath

.tran 2n 1.4u
.control
save v(xpath.buss) v(xpath.busr)
run
meas tran low_s find v(xpath.buss) at=650n
meas tran low_r find v(xpath.busr) at=650n
meas tran high_s find v(xpath.buss) at=1350n
meas tran high_r find v(xpath.busr) at=1350n
let cell_gain = ((high_s - high_r) - (low_s - low_r)) / 0.5
echo "cell_gain = $&cell_gain"
.endc
.end
