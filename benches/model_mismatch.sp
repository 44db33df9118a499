* offset and gain of one cell through the readout, written and read at three DC levels
.include busload.sp
.include readpath.sp

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VREF vref 0 2.1
IBIAS vdda ibias 10u
VON on 0 {vdd}
VOFF off 0 0

* INPUT
* 1.85 V, 2.1 V and 2.35 V for the three writes; each step falls while cell 0 holds
VSOURCE source 0 pwl(0 1.85 450n 1.85 500n 2.1 1150n 2.1 1200n 2.35)
RSOURCE source vin 200

* WRITE AND READ
* Every cell tracks from the start, so the operating point sets its hold nodes. Cell 0 samples at
* 200, 900 and 1600 ns and is read from 250, 950 and 1650 ns; cells 1 to 3 close at 10 ns and hold.
VWE we 0 pwl(0 {vdd} 200n {vdd} 200.3n 0 720n 0 720.3n {vdd} 900n {vdd} 900.3n 0 1420n 0 1420.3n {vdd} 1600n {vdd} 1600.3n 0)
VWEB web 0 pwl(0 0 200n 0 200.3n {vdd} 720n {vdd} 720.3n 0 900n 0 900.3n {vdd} 1420n {vdd} 1420.3n 0 1600n 0 1600.3n {vdd})
VWEOTHER weother 0 pwl(0 {vdd} 10n {vdd} 10.3n 0)
VWEBOTHER webother 0 pwl(0 0 10n 0 10.3n {vdd})
VSELECT select 0 pwl(0 0 250n 0 250.3n {vdd} 680n {vdd} 680.3n 0 950n 0 950.3n {vdd} 1380n {vdd} 1380.3n 0 1650n 0 1650.3n {vdd})

* SLICE AND READOUT, MIDDLE GAIN CODE
XPATH vin vref ibias we weother weother weother web webother webother webother select select off off off off off off on on on on off voutp voutn vdda 0 slicepath

.tran 2n 2.1u
.control
set num_threads=1
save v(voutp) v(voutn)
run
rusage all

* SAR INSTANTS, 400 NS AFTER EACH SELECT
let vdiff = v(voutp) - v(voutn)
meas tran low find vdiff at=650n
meas tran middle find vdiff at=1350n
meas tran high find vdiff at=2050n

* output-referred at code 8; the offset at VREF, the gain and the square term from the three levels
let cell_offset_v = middle
let cell_gain = (high - low) / 0.5
let cell_square_per_v = (high + low - 2 * middle) / 0.125
echo "cell_offset_v = $&cell_offset_v"
echo "cell_gain = $&cell_gain"
echo "cell_square_per_v = $&cell_square_per_v"
.endc
.end
