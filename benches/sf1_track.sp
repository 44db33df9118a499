* SF1 tracking of a full-scale 20 MHz sine at 40 MS/s
.include busload.sp
.include readpath.sp

* SUPPLIES AND BIAS
VDDA VDDA 0 {vdd}
VREF VREF 0 2.1
IBIAS VDDA IBIAS 10u

* INPUT
* Samples fall on the zero crossings, where the slope is 63 V/us, rising and falling in turn.
VSOURCE SOURCE 0 dc 2.1 sin(2.1 0.5 20Meg)
RSOURCE SOURCE VIN 200

* WRITE AT 40 MS/s
* Cell k mod 4 samples at 50 ns + 25 ns k. Every cell tracks from the start, so the operating point
* sets its hold nodes; cells 2 and 3 close at 20 ns before their first turn.
VWE0 WE0 0 pwl(0 {vdd} 50n {vdd} 50.3n 0 101n 0 101.3n {vdd} 150n {vdd} 150.3n 0 201n 0
+ 201.3n {vdd} 250n {vdd} 250.3n 0)
VWEB0 WEB0 0 pwl(0 0 50n 0 50.3n {vdd} 101n {vdd} 101.3n 0 150n 0 150.3n {vdd} 201n {vdd}
+ 201.3n 0 250n 0 250.3n {vdd})
VWE1 WE1 0 pwl(0 {vdd} 75n {vdd} 75.3n 0 126n 0 126.3n {vdd} 175n {vdd} 175.3n 0 226n 0
+ 226.3n {vdd})
VWEB1 WEB1 0 pwl(0 0 75n 0 75.3n {vdd} 126n {vdd} 126.3n 0 175n 0 175.3n {vdd} 226n {vdd}
+ 226.3n 0)
VWE2 WE2 0 pwl(0 {vdd} 20n {vdd} 20.3n 0 51n 0 51.3n {vdd} 100n {vdd} 100.3n 0 151n 0 151.3n {vdd} 200n {vdd}
+ 200.3n 0)
VWEB2 WEB2 0 pwl(0 0 20n 0 20.3n {vdd} 51n {vdd} 51.3n 0 100n 0 100.3n {vdd} 151n {vdd} 151.3n 0 200n 0
+ 200.3n {vdd})
VWE3 WE3 0 pwl(0 {vdd} 20n {vdd} 20.3n 0 76n 0 76.3n {vdd} 125n {vdd} 125.3n 0 176n 0 176.3n {vdd} 225n {vdd}
+ 225.3n 0)
VWEB3 WEB3 0 pwl(0 0 20n 0 20.3n {vdd} 76n {vdd} 76.3n 0 125n 0 125.3n {vdd} 176n {vdd} 176.3n 0 225n 0
+ 225.3n {vdd})
VOFF OFF 0 0
VON ON 0 {vdd}

* SLICE AND READOUT, NO CELL SELECTED, MIDDLE GAIN CODE
XPATH VIN VREF IBIAS WE0 WE1 WE2 WE3 WEB0 WEB1 WEB2 WEB3 OFF OFF OFF OFF OFF OFF OFF OFF ON ON ON ON OFF VOUTP VOUTN VDDA 0 slicepath

.control
save v(xpath.xslice.xc0_hs) v(xpath.xslice.xc0_hr) v(xpath.xslice.xc0_xfs_s1) v(xpath.xslice.xc1_hs) v(xpath.xslice.xc1_hr) v(xpath.xslice.xc1_xfs_s1) v(xpath.xslice.xc2_hs) v(xpath.xslice.xc2_hr) v(xpath.xslice.xc2_xfs_s1) v(xpath.xslice.xc3_hs) v(xpath.xslice.xc3_hr) v(xpath.xslice.xc3_xfs_s1)

* EQUILIBRIUM OF SF1 WITH THE BOOST ON
dc vsource 2.0 2.2 0.01
meas dc equilibrium find v(xpath.xslice.xc0_xfs_s1) at=2.1
meas dc below find v(xpath.xslice.xc0_xfs_s1) at=2.05
meas dc above find v(xpath.xslice.xc0_xfs_s1) at=2.15
let slope = (above - below) / 0.1

* SINE
tran 0.1n 270n
meas tran source0 find v(xpath.xslice.xc0_xfs_s1) at=50n
meas tran gate0 find v(xpath.xslice.xc0_hs) at=50n
meas tran closed0 find v(xpath.xslice.xc0_hs) at=50.3n
meas tran held0 find v(xpath.xslice.xc0_hs) at=90n
meas tran source1 find v(xpath.xslice.xc1_xfs_s1) at=75n
meas tran gate1 find v(xpath.xslice.xc1_hs) at=75n
meas tran closed1 find v(xpath.xslice.xc1_hs) at=75.3n
meas tran held1 find v(xpath.xslice.xc1_hs) at=115n
meas tran source2 find v(xpath.xslice.xc2_xfs_s1) at=100n
meas tran gate2 find v(xpath.xslice.xc2_hs) at=100n
meas tran closed2 find v(xpath.xslice.xc2_hs) at=100.3n
meas tran held2 find v(xpath.xslice.xc2_hs) at=140n
meas tran source3 find v(xpath.xslice.xc3_xfs_s1) at=125n
meas tran gate3 find v(xpath.xslice.xc3_hs) at=125n
meas tran closed3 find v(xpath.xslice.xc3_hs) at=125.3n
meas tran held3 find v(xpath.xslice.xc3_hs) at=165n
meas tran source4 find v(xpath.xslice.xc0_xfs_s1) at=150n
meas tran gate4 find v(xpath.xslice.xc0_hs) at=150n
meas tran closed4 find v(xpath.xslice.xc0_hs) at=150.3n
meas tran held4 find v(xpath.xslice.xc0_hs) at=190n
meas tran source5 find v(xpath.xslice.xc1_xfs_s1) at=175n
meas tran gate5 find v(xpath.xslice.xc1_hs) at=175n
meas tran closed5 find v(xpath.xslice.xc1_hs) at=175.3n
meas tran held5 find v(xpath.xslice.xc1_hs) at=215n
meas tran source6 find v(xpath.xslice.xc2_xfs_s1) at=200n
meas tran gate6 find v(xpath.xslice.xc2_hs) at=200n
meas tran closed6 find v(xpath.xslice.xc2_hs) at=200.3n
meas tran held6 find v(xpath.xslice.xc2_hs) at=240n
meas tran source7 find v(xpath.xslice.xc3_xfs_s1) at=225n
meas tran gate7 find v(xpath.xslice.xc3_hs) at=225n
meas tran closed7 find v(xpath.xslice.xc3_hs) at=225.3n
meas tran held7 find v(xpath.xslice.xc3_hs) at=265n

* SLOW CAPTURES
* The same clocking with the input at rest at the levels that the rising and the falling samples
* held, so that no fast sample is read back off the end of the slow captures' line.
let rising = (gate0 + gate2 + gate4 + gate6) / 4
let falling = (gate1 + gate3 + gate5 + gate7) / 4
set risinglevel = "$&rising"
set fallinglevel = "$&falling"
echo slow captures at $risinglevel V and $fallinglevel V
alter @vsource[sin] = [ $risinglevel 0 20Meg ]
tran 0.1n 270n
meas tran slowclosed0 find v(xpath.xslice.xc0_hs) at=50.3n
meas tran slowheld0 find v(xpath.xslice.xc0_hs) at=90n
let slowmove0 = slowheld0 - slowclosed0
meas tran slowclosed1 find v(xpath.xslice.xc1_hs) at=75.3n
meas tran slowheld1 find v(xpath.xslice.xc1_hs) at=115n
let slowmove1 = slowheld1 - slowclosed1
meas tran slowclosed2 find v(xpath.xslice.xc2_hs) at=100.3n
meas tran slowheld2 find v(xpath.xslice.xc2_hs) at=140n
let slowmove2 = slowheld2 - slowclosed2
meas tran slowclosed3 find v(xpath.xslice.xc3_hs) at=125.3n
meas tran slowheld3 find v(xpath.xslice.xc3_hs) at=165n
let slowmove3 = slowheld3 - slowclosed3
meas tran slowclosed4 find v(xpath.xslice.xc0_hs) at=150.3n
meas tran slowheld4 find v(xpath.xslice.xc0_hs) at=190n
let slowmove4 = slowheld4 - slowclosed4
meas tran slowclosed5 find v(xpath.xslice.xc1_hs) at=175.3n
meas tran slowheld5 find v(xpath.xslice.xc1_hs) at=215n
let slowmove5 = slowheld5 - slowclosed5
meas tran slowclosed6 find v(xpath.xslice.xc2_hs) at=200.3n
meas tran slowheld6 find v(xpath.xslice.xc2_hs) at=240n
let slowmove6 = slowheld6 - slowclosed6
meas tran slowclosed7 find v(xpath.xslice.xc3_hs) at=225.3n
meas tran slowheld7 find v(xpath.xslice.xc3_hs) at=265n
let slowmove7 = slowheld7 - slowclosed7
alter @vsource[sin] = [ $fallinglevel 0 20Meg ]
tran 0.1n 270n
meas tran slowclosed0 find v(xpath.xslice.xc0_hs) at=50.3n
meas tran slowheld0 find v(xpath.xslice.xc0_hs) at=90n
let slowmove0 = slowheld0 - slowclosed0
meas tran slowclosed1 find v(xpath.xslice.xc1_hs) at=75.3n
meas tran slowheld1 find v(xpath.xslice.xc1_hs) at=115n
let slowmove1 = slowheld1 - slowclosed1
meas tran slowclosed2 find v(xpath.xslice.xc2_hs) at=100.3n
meas tran slowheld2 find v(xpath.xslice.xc2_hs) at=140n
let slowmove2 = slowheld2 - slowclosed2
meas tran slowclosed3 find v(xpath.xslice.xc3_hs) at=125.3n
meas tran slowheld3 find v(xpath.xslice.xc3_hs) at=165n
let slowmove3 = slowheld3 - slowclosed3
meas tran slowclosed4 find v(xpath.xslice.xc0_hs) at=150.3n
meas tran slowheld4 find v(xpath.xslice.xc0_hs) at=190n
let slowmove4 = slowheld4 - slowclosed4
meas tran slowclosed5 find v(xpath.xslice.xc1_hs) at=175.3n
meas tran slowheld5 find v(xpath.xslice.xc1_hs) at=215n
let slowmove5 = slowheld5 - slowclosed5
meas tran slowclosed6 find v(xpath.xslice.xc2_hs) at=200.3n
meas tran slowheld6 find v(xpath.xslice.xc2_hs) at=240n
let slowmove6 = slowheld6 - slowclosed6
meas tran slowclosed7 find v(xpath.xslice.xc3_hs) at=225.3n
meas tran slowheld7 find v(xpath.xslice.xc3_hs) at=265n
let slowmove7 = slowheld7 - slowclosed7

* ERRORS
* Measures stay in the plots dc1, tran1, tran2 and tran3 of their analyses.
* The held error is the hold node's move after the gate is off, less that of a slow capture at the same level:
* SF1's gate charge as its source settles, plus any boost kick that depends on the input's slope.
let sf1_err_mv = 0
let held_err_mv = 0
let error0 = (tran1.held0 - tran1.closed0) - (tran2.slowmove0 + (tran3.slowmove0 - tran2.slowmove0) * (tran1.closed0 - tran2.slowclosed0) / (tran3.slowclosed0 - tran2.slowclosed0))
let lag = abs(tran1.source0 - dc1.equilibrium - dc1.slope * (tran1.gate0 - 2.1)) * 1e3
let raw = abs(error0) * 1e3
echo "sample 0: source $&lag mV from equilibrium, held $&raw mV from the slow capture"
if lag > sf1_err_mv
  let sf1_err_mv = lag
end
if raw > held_err_mv
  let held_err_mv = raw
end
let error1 = (tran1.held1 - tran1.closed1) - (tran2.slowmove1 + (tran3.slowmove1 - tran2.slowmove1) * (tran1.closed1 - tran2.slowclosed1) / (tran3.slowclosed1 - tran2.slowclosed1))
let lag = abs(tran1.source1 - dc1.equilibrium - dc1.slope * (tran1.gate1 - 2.1)) * 1e3
let raw = abs(error1) * 1e3
echo "sample 1: source $&lag mV from equilibrium, held $&raw mV from the slow capture"
if lag > sf1_err_mv
  let sf1_err_mv = lag
end
if raw > held_err_mv
  let held_err_mv = raw
end
let error2 = (tran1.held2 - tran1.closed2) - (tran2.slowmove2 + (tran3.slowmove2 - tran2.slowmove2) * (tran1.closed2 - tran2.slowclosed2) / (tran3.slowclosed2 - tran2.slowclosed2))
let lag = abs(tran1.source2 - dc1.equilibrium - dc1.slope * (tran1.gate2 - 2.1)) * 1e3
let raw = abs(error2) * 1e3
echo "sample 2: source $&lag mV from equilibrium, held $&raw mV from the slow capture"
if lag > sf1_err_mv
  let sf1_err_mv = lag
end
if raw > held_err_mv
  let held_err_mv = raw
end
let error3 = (tran1.held3 - tran1.closed3) - (tran2.slowmove3 + (tran3.slowmove3 - tran2.slowmove3) * (tran1.closed3 - tran2.slowclosed3) / (tran3.slowclosed3 - tran2.slowclosed3))
let lag = abs(tran1.source3 - dc1.equilibrium - dc1.slope * (tran1.gate3 - 2.1)) * 1e3
let raw = abs(error3) * 1e3
echo "sample 3: source $&lag mV from equilibrium, held $&raw mV from the slow capture"
if lag > sf1_err_mv
  let sf1_err_mv = lag
end
if raw > held_err_mv
  let held_err_mv = raw
end
let error4 = (tran1.held4 - tran1.closed4) - (tran2.slowmove4 + (tran3.slowmove4 - tran2.slowmove4) * (tran1.closed4 - tran2.slowclosed4) / (tran3.slowclosed4 - tran2.slowclosed4))
let lag = abs(tran1.source4 - dc1.equilibrium - dc1.slope * (tran1.gate4 - 2.1)) * 1e3
let raw = abs(error4) * 1e3
echo "sample 4: source $&lag mV from equilibrium, held $&raw mV from the slow capture"
if lag > sf1_err_mv
  let sf1_err_mv = lag
end
if raw > held_err_mv
  let held_err_mv = raw
end
let error5 = (tran1.held5 - tran1.closed5) - (tran2.slowmove5 + (tran3.slowmove5 - tran2.slowmove5) * (tran1.closed5 - tran2.slowclosed5) / (tran3.slowclosed5 - tran2.slowclosed5))
let lag = abs(tran1.source5 - dc1.equilibrium - dc1.slope * (tran1.gate5 - 2.1)) * 1e3
let raw = abs(error5) * 1e3
echo "sample 5: source $&lag mV from equilibrium, held $&raw mV from the slow capture"
if lag > sf1_err_mv
  let sf1_err_mv = lag
end
if raw > held_err_mv
  let held_err_mv = raw
end
let error6 = (tran1.held6 - tran1.closed6) - (tran2.slowmove6 + (tran3.slowmove6 - tran2.slowmove6) * (tran1.closed6 - tran2.slowclosed6) / (tran3.slowclosed6 - tran2.slowclosed6))
let lag = abs(tran1.source6 - dc1.equilibrium - dc1.slope * (tran1.gate6 - 2.1)) * 1e3
let raw = abs(error6) * 1e3
echo "sample 6: source $&lag mV from equilibrium, held $&raw mV from the slow capture"
if lag > sf1_err_mv
  let sf1_err_mv = lag
end
if raw > held_err_mv
  let held_err_mv = raw
end
let error7 = (tran1.held7 - tran1.closed7) - (tran2.slowmove7 + (tran3.slowmove7 - tran2.slowmove7) * (tran1.closed7 - tran2.slowclosed7) / (tran3.slowclosed7 - tran2.slowclosed7))
let lag = abs(tran1.source7 - dc1.equilibrium - dc1.slope * (tran1.gate7 - 2.1)) * 1e3
let raw = abs(error7) * 1e3
echo "sample 7: source $&lag mV from equilibrium, held $&raw mV from the slow capture"
if lag > sf1_err_mv
  let sf1_err_mv = lag
end
if raw > held_err_mv
  let held_err_mv = raw
end
echo "sf1_err_mv = $&sf1_err_mv"
echo "hold_move_mv = $&held_err_mv"

* HELD VALUE AFTER ONE APERTURE DELAY
* Each held value is read back through the slow captures' line as the input it stands for. Samples
* fall on zero crossings, rising (sign +1) and falling (-1) in turn, so a common delay moves them by
* sign times the slope; one delay fitted over all eight leaves the error that no timing absorbs.
let fast = vector(8)
let slowlow = vector(8)
let slowhigh = vector(8)
let fast[0] = tran1.held0
let fast[1] = tran1.held1
let fast[2] = tran1.held2
let fast[3] = tran1.held3
let fast[4] = tran1.held4
let fast[5] = tran1.held5
let fast[6] = tran1.held6
let fast[7] = tran1.held7
let slowlow[0] = tran2.slowheld0
let slowlow[1] = tran2.slowheld1
let slowlow[2] = tran2.slowheld2
let slowlow[3] = tran2.slowheld3
let slowlow[4] = tran2.slowheld4
let slowlow[5] = tran2.slowheld5
let slowlow[6] = tran2.slowheld6
let slowlow[7] = tran2.slowheld7
let slowhigh[0] = tran3.slowheld0
let slowhigh[1] = tran3.slowheld1
let slowhigh[2] = tran3.slowheld2
let slowhigh[3] = tran3.slowheld3
let slowhigh[4] = tran3.slowheld4
let slowhigh[5] = tran3.slowheld5
let slowhigh[6] = tran3.slowheld6
let slowhigh[7] = tran3.slowheld7
let equivalent = tran1.rising + (tran1.falling - tran1.rising) * (fast - slowlow) / (slowhigh - slowlow)
let sign = cos(pi * vector(8))
let slope = 0.5 * 2 * pi * 20e6
let deviation = equivalent - 2.1
let aperture = mean(sign * deviation) / slope
let residual = abs(deviation - sign * slope * aperture) * 1e3
let held_err_mv = vecmax(residual)
let aperture_ps = aperture * 1e12
echo "aperture_ps = $&aperture_ps"
echo "held_err_mv = $&held_err_mv"
.endc
.end
