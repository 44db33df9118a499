* write kick: each cell written after holding the opposite extreme and after holding the same level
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
* 2.6 V, then 1.6 V from the ninth sample, then 2.6 V from the 25th
VSOURCE SOURCE 0 pwl(0 2.6 255n 2.6 256n 1.6 655n 1.6 656n 2.6)
RSOURCE SOURCE VIN 200

* WRITE AT 40 MS/s
* Cell k mod 4 samples at 50 ns + 25 ns k; cell k+2 opens 1 ns after cell k closes.
VWE0 WE0 0 pwl(0 0 1n 0 1.3n {vdd} 50n {vdd} 50.3n 0 101n 0 101.3n {vdd} 150n {vdd}
+ 150.3n 0 201n 0 201.3n {vdd} 250n {vdd} 250.3n 0 301n 0 301.3n {vdd} 350n {vdd}
+ 350.3n 0 401n 0 401.3n {vdd} 450n {vdd} 450.3n 0 501n 0 501.3n {vdd} 550n {vdd}
+ 550.3n 0 601n 0 601.3n {vdd} 650n {vdd} 650.3n 0 701n 0 701.3n {vdd} 750n {vdd}
+ 750.3n 0 801n 0 801.3n {vdd} 850n {vdd} 850.3n 0 901n 0 901.3n {vdd} 950n {vdd}
+ 950.3n 0 1001n 0 1001.3n {vdd})
VWEB0 WEB0 0 pwl(0 {vdd} 1n {vdd} 1.3n 0 50n 0 50.3n {vdd} 101n {vdd} 101.3n 0 150n 0
+ 150.3n {vdd} 201n {vdd} 201.3n 0 250n 0 250.3n {vdd} 301n {vdd} 301.3n 0 350n 0
+ 350.3n {vdd} 401n {vdd} 401.3n 0 450n 0 450.3n {vdd} 501n {vdd} 501.3n 0 550n 0
+ 550.3n {vdd} 601n {vdd} 601.3n 0 650n 0 650.3n {vdd} 701n {vdd} 701.3n 0 750n 0
+ 750.3n {vdd} 801n {vdd} 801.3n 0 850n 0 850.3n {vdd} 901n {vdd} 901.3n 0 950n 0
+ 950.3n {vdd} 1001n {vdd} 1001.3n 0)
VWE1 WE1 0 pwl(0 0 1n 0 1.3n {vdd} 75n {vdd} 75.3n 0 126n 0 126.3n {vdd} 175n {vdd}
+ 175.3n 0 226n 0 226.3n {vdd} 275n {vdd} 275.3n 0 326n 0 326.3n {vdd} 375n {vdd}
+ 375.3n 0 426n 0 426.3n {vdd} 475n {vdd} 475.3n 0 526n 0 526.3n {vdd} 575n {vdd}
+ 575.3n 0 626n 0 626.3n {vdd} 675n {vdd} 675.3n 0 726n 0 726.3n {vdd} 775n {vdd}
+ 775.3n 0 826n 0 826.3n {vdd} 875n {vdd} 875.3n 0 926n 0 926.3n {vdd} 975n {vdd}
+ 975.3n 0)
VWEB1 WEB1 0 pwl(0 {vdd} 1n {vdd} 1.3n 0 75n 0 75.3n {vdd} 126n {vdd} 126.3n 0 175n 0
+ 175.3n {vdd} 226n {vdd} 226.3n 0 275n 0 275.3n {vdd} 326n {vdd} 326.3n 0 375n 0
+ 375.3n {vdd} 426n {vdd} 426.3n 0 475n 0 475.3n {vdd} 526n {vdd} 526.3n 0 575n 0
+ 575.3n {vdd} 626n {vdd} 626.3n 0 675n 0 675.3n {vdd} 726n {vdd} 726.3n 0 775n 0
+ 775.3n {vdd} 826n {vdd} 826.3n 0 875n 0 875.3n {vdd} 926n {vdd} 926.3n 0 975n 0
+ 975.3n {vdd})
VWE2 WE2 0 pwl(0 0 51n 0 51.3n {vdd} 100n {vdd} 100.3n 0 151n 0 151.3n {vdd} 200n {vdd}
+ 200.3n 0 251n 0 251.3n {vdd} 300n {vdd} 300.3n 0 351n 0 351.3n {vdd} 400n {vdd}
+ 400.3n 0 451n 0 451.3n {vdd} 500n {vdd} 500.3n 0 551n 0 551.3n {vdd} 600n {vdd}
+ 600.3n 0 651n 0 651.3n {vdd} 700n {vdd} 700.3n 0 751n 0 751.3n {vdd} 800n {vdd}
+ 800.3n 0 851n 0 851.3n {vdd} 900n {vdd} 900.3n 0 951n 0 951.3n {vdd} 1000n {vdd}
+ 1000.3n 0)
VWEB2 WEB2 0 pwl(0 {vdd} 51n {vdd} 51.3n 0 100n 0 100.3n {vdd} 151n {vdd} 151.3n 0 200n 0
+ 200.3n {vdd} 251n {vdd} 251.3n 0 300n 0 300.3n {vdd} 351n {vdd} 351.3n 0 400n 0
+ 400.3n {vdd} 451n {vdd} 451.3n 0 500n 0 500.3n {vdd} 551n {vdd} 551.3n 0 600n 0
+ 600.3n {vdd} 651n {vdd} 651.3n 0 700n 0 700.3n {vdd} 751n {vdd} 751.3n 0 800n 0
+ 800.3n {vdd} 851n {vdd} 851.3n 0 900n 0 900.3n {vdd} 951n {vdd} 951.3n 0 1000n 0
+ 1000.3n {vdd})
VWE3 WE3 0 pwl(0 0 76n 0 76.3n {vdd} 125n {vdd} 125.3n 0 176n 0 176.3n {vdd} 225n {vdd}
+ 225.3n 0 276n 0 276.3n {vdd} 325n {vdd} 325.3n 0 376n 0 376.3n {vdd} 425n {vdd}
+ 425.3n 0 476n 0 476.3n {vdd} 525n {vdd} 525.3n 0 576n 0 576.3n {vdd} 625n {vdd}
+ 625.3n 0 676n 0 676.3n {vdd} 725n {vdd} 725.3n 0 776n 0 776.3n {vdd} 825n {vdd}
+ 825.3n 0 876n 0 876.3n {vdd} 925n {vdd} 925.3n 0 976n 0 976.3n {vdd} 1025n {vdd}
+ 1025.3n 0)
VWEB3 WEB3 0 pwl(0 {vdd} 76n {vdd} 76.3n 0 125n 0 125.3n {vdd} 176n {vdd} 176.3n 0 225n 0
+ 225.3n {vdd} 276n {vdd} 276.3n 0 325n 0 325.3n {vdd} 376n {vdd} 376.3n 0 425n 0
+ 425.3n {vdd} 476n {vdd} 476.3n 0 525n 0 525.3n {vdd} 576n {vdd} 576.3n 0 625n 0
+ 625.3n {vdd} 676n {vdd} 676.3n 0 725n 0 725.3n {vdd} 776n {vdd} 776.3n 0 825n 0
+ 825.3n {vdd} 876n {vdd} 876.3n 0 925n 0 925.3n {vdd} 976n {vdd} 976.3n 0 1025n 0
+ 1025.3n {vdd})
VOFF OFF 0 0
XDUT VIN VREF WE0 WE1 WE2 WE3 WEB0 WEB1 WEB2 WEB3 OFF OFF OFF OFF OFF VBP BUSS BUSR VDDA 0 slice

.tran 0.5n 1045n
.control
save v(xdut.xc0.hs) v(xdut.xc0.hr) v(xdut.xc1.hs) v(xdut.xc1.hr) v(xdut.xc2.hs) v(xdut.xc2.hr) v(xdut.xc3.hs) v(xdut.xc3.hr)
run
let held0 = v(xdut.xc0.hs) - v(xdut.xc0.hr)
let held1 = v(xdut.xc1.hs) - v(xdut.xc1.hr)
let held2 = v(xdut.xc2.hs) - v(xdut.xc2.hr)
let held3 = v(xdut.xc3.hs) - v(xdut.xc3.hr)
let kick_mv = 0
meas tran opposite11 find held3 at=365n
meas tran same19 find held3 at=565n
let difference = abs(opposite11 - same19) * 1e3
echo "cell 3 sample 11 against 19: $&difference mV"
if difference > kick_mv
  let kick_mv = difference
end
meas tran opposite12 find held0 at=390n
meas tran same20 find held0 at=590n
let difference = abs(opposite12 - same20) * 1e3
echo "cell 0 sample 12 against 20: $&difference mV"
if difference > kick_mv
  let kick_mv = difference
end
meas tran opposite13 find held1 at=415n
meas tran same21 find held1 at=615n
let difference = abs(opposite13 - same21) * 1e3
echo "cell 1 sample 13 against 21: $&difference mV"
if difference > kick_mv
  let kick_mv = difference
end
meas tran opposite14 find held2 at=440n
meas tran same22 find held2 at=640n
let difference = abs(opposite14 - same22) * 1e3
echo "cell 2 sample 14 against 22: $&difference mV"
if difference > kick_mv
  let kick_mv = difference
end
meas tran opposite27 find held3 at=765n
meas tran same35 find held3 at=965n
let difference = abs(opposite27 - same35) * 1e3
echo "cell 3 sample 27 against 35: $&difference mV"
if difference > kick_mv
  let kick_mv = difference
end
meas tran opposite28 find held0 at=790n
meas tran same36 find held0 at=990n
let difference = abs(opposite28 - same36) * 1e3
echo "cell 0 sample 28 against 36: $&difference mV"
if difference > kick_mv
  let kick_mv = difference
end
meas tran opposite29 find held1 at=815n
meas tran same37 find held1 at=1015n
let difference = abs(opposite29 - same37) * 1e3
echo "cell 1 sample 29 against 37: $&difference mV"
if difference > kick_mv
  let kick_mv = difference
end
meas tran opposite30 find held2 at=840n
meas tran same38 find held2 at=1040n
let difference = abs(opposite30 - same38) * 1e3
echo "cell 2 sample 30 against 38: $&difference mV"
if difference > kick_mv
  let kick_mv = difference
end
echo "kick_mv = $&kick_mv"
.endc
.end
