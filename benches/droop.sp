* differential hold droop over 100 us with the input moving
.include busload.sp
.include readpath.sp

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VREF vref 0 2.1
IBIAS vdda ibias 10u
VON on 0 {vdd}
VOFF off 0 0

* INPUT
* Cells 0, 1 and 2 sample 1.6, 2.1 and 2.6 V, then a full-scale 1 MHz sine runs through the hold,
* as a held cell lives. A held node follows the input through the off gate's capacitances, so
* each cell is read at two instants of equal input: the sine's rising zero crossings at 1.31 us
* and 100 periods later (input 2.1 V at both). The change between them is the junction and channel
* leakage over 100 us; the feedthrough cancels and is judged on its own in write_kick. 1.31 us is a
* microsecond after the last write: from there each period moves a held cell by the same 4 to 5 uV
* at tt and ff, 125 C, where the period before moved it by up to 48 uV (dev runs, extracted slice).
VLEVEL level 0 pwl(0 1.6 105n 1.6 110n 2.1 205n 2.1 210n 2.6 300n 2.6 305n 2.1)
VSINE source level sin(0 0.5 1Meg 310n)
RSOURCE source vin 200

* WRITE
* Every WE is high at t = 0, so the operating point puts each signal hold node on the input
* (1.6 V) and each reference hold node on VREF through its gate; each cell then tracks the input
* until its WE falls. Cell 3 is not measured.
VWE0 we0 0 pwl(0 {vdd} 100n {vdd} 100.3n 0)
VWEB0 web0 0 pwl(0 0 100n 0 100.3n {vdd})
VWE1 we1 0 pwl(0 {vdd} 200n {vdd} 200.3n 0)
VWEB1 web1 0 pwl(0 0 200n 0 200.3n {vdd})
VWE2 we2 0 pwl(0 {vdd} 300n {vdd} 300.3n 0)
VWEB2 web2 0 pwl(0 0 300n 0 300.3n {vdd})
VWE3 we3 0 pwl(0 {vdd} 50n {vdd} 50.3n 0)
VWEB3 web3 0 pwl(0 0 50n 0 50.3n {vdd})

* SLICE AND READOUT, NO CELL SELECTED, MIDDLE GAIN CODE
XPATH vin vref ibias we0 we1 we2 we3 web0 web1 web2 web3 off off off off off off off off on on on on off voutp voutn vdda 0 slicepath

* The print step, 50 ns, is also the largest step ngspice takes here: 20 a period of the sine. It
* gave the figures of a 10 ns step within 0.5 uV at tt and ff, 125 C, with 2,300 timepoints
* against 10,400, a quarter of the CPU (dev runs, extracted slice).
.tran 50n 101.4u
.control
set num_threads=1
save v(xpath.xslice.xc0_hs) v(xpath.xslice.xc0_hr) v(xpath.xslice.xc1_hs) v(xpath.xslice.xc1_hr) v(xpath.xslice.xc2_hs) v(xpath.xslice.xc2_hr)
run
let held0 = v(xpath.xslice.xc0_hs) - v(xpath.xslice.xc0_hr)
let held1 = v(xpath.xslice.xc1_hs) - v(xpath.xslice.xc1_hr)
let held2 = v(xpath.xslice.xc2_hs) - v(xpath.xslice.xc2_hr)
meas tran start0 find held0 at=1.31u
meas tran end0 find held0 at=101.31u
meas tran start1 find held1 at=1.31u
meas tran end1 find held1 at=101.31u
meas tran start2 find held2 at=1.31u
meas tran end2 find held2 at=101.31u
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
