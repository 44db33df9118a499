whole illstore writing and reading a pattern
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/illstore.sp
.include ../spice/array.sp
.include sequencer_logic.sp

* SUPPLIES
* The run starts from zero with the supplies ramping over 0.5 us: the whole macro's operating point
* does not converge, and a ramp is how it powers up anyway.
VDDA vdda 0 pwl(0 0 0.5u {vdd})
VDDD vddd 0 pwl(0 0 0.5u {vddd})
VREF vref_src 0 pwl(0 0 0.5u 2.1)
RREF vref_src vref 50
IBIAS vdda ibias 10u

* HOST CLOCKS AND CONTROL
* CLKW stops after 240 periods (6 us), once the record is frozen and the scan has been loaded: each
* of its edges costs the whole macro about 30 timepoints, which over the 32 us scan would triple
* the run. Nothing of the write side acts during the scan in this bench; the logic bench runs the
* clocks free.
* TRIG and START high together for 1.2 us reset the sequencer. TRIG rises once the write counter is
* full; START is one CLKR period long, after the freeze.
VCLKW clkw 0 pulse(0 {vddd} 0 200p 200p 12.3n 25n 240)
VCLKR clkr 0 pulse(0 {vddd} 250n 1n 1n 249n 500n)
VTRIG trig 0 pwl(0 0 1.1u 0 1.101u {vddd} 2.3u {vddd} 2.301u 0 3.9u 0 3.901u {vddd} 4.2u {vddd} 4.201u 0)
VSTART start 0 pwl(0 0 1.1u 0 1.101u {vddd} 2.3u {vddd} 2.301u 0 4.6u 0 4.601u {vddd} 5.1u {vddd} 5.101u 0)
XHOST clkw clkr trig start wel0 wel1 wel2 wel3 wel4 wel5 wel6 wel7 wel8 wel9 wel10 wel11 wel12 wel13 wel14 wel15 csell0 csell1 csell2 csell3 csell4 csell5 csell6 csell7 csell8 csell9 csell10 csell11 csell12 csell13 csell14 csell15 rsell0 rsell1 rsell2 rsell3 endl ptrl0 ptrl1 ptrl2 ptrl3 vddd 0 sequencer_logic

* PATTERN SOURCES, 200 OHMS EACH
* Channel 0 alternates full scale, 1 is a 20 MHz full-scale sine, 2 the square wave of 14 write
* periods' half-period, 3 a staircase over the span. Steps fall midway between write edges.
VIN0 src0 0 pulse(1.6 2.6 11.5n 2n 2n 23n 50n)
VIN1 src1 0 sin(2.1 0.5 20meg 0 0 45)
VIN2 src2 0 pulse(1.6 2.6 11.5n 2n 2n 348n 700n)
VIN3 src3 0 pwl(0 1.6 11.5n 1.6000 13.5n 1.6667 36.5n 1.6667 38.5n 1.7333 61.5n 1.7333 63.5n 1.8000 86.5n 1.8000 88.5n 1.8667 111.5n 1.8667 113.5n 1.9333 136.5n 1.9333 138.5n 2.0000 161.5n 2.0000 163.5n 2.0667 186.5n 2.0667 188.5n 2.1333 211.5n 2.1333 213.5n 2.2000 236.5n 2.2000 238.5n 2.2667 261.5n 2.2667 263.5n 2.3333 286.5n 2.3333 288.5n 2.4000 311.5n 2.4000 313.5n 2.4667 336.5n 2.4667 338.5n 2.5333 361.5n 2.5333 363.5n 2.6000 386.5n 2.6 388.5n 1.6 400n 1.6) r=0
RIN0 src0 vin0 200
RIN1 src1 vin1 200
RIN2 src2 vin2 200
RIN3 src3 vin3 200

* MACRO
XMACRO vin0 vin1 vin2 vin3 vref ibias wel0 wel1 wel2 wel3 wel4 wel5 wel6 wel7 wel8 wel9 wel10 wel11 wel12 wel13 wel14 wel15 csell0 csell1 csell2 csell3 csell4 csell5 csell6 csell7 csell8 csell9 csell10 csell11 csell12 csell13 csell14 csell15 rsell0 rsell1 rsell2 rsell3 0 0 0 vddd voutp voutn vdda vddd 0 illstore

* SAR INPUT, 4 PF EACH SIDE
XSARP voutp 0 cap_cmim w=51.6u l=51.6u
XSARN voutn 0 cap_cmim w=51.6u l=51.6u

* A 1% check of each cell needs no more than reltol 1e-3, which halves the timepoints.
.option klu reltol=1e-3

.control
save v(voutp) v(voutn) v(endl) v(ptrl0) v(ptrl1) v(ptrl2) v(ptrl3) v(vdda) v(vddd)
save v(src0) v(src1) v(src2) v(src3)
save v(xmacro.we0) v(xmacro.csel0) v(xmacro.rsel0)
save v(xmacro.we1) v(xmacro.csel1) v(xmacro.rsel1)
save v(xmacro.we2) v(xmacro.csel2) v(xmacro.rsel2)
save v(xmacro.we3) v(xmacro.csel3) v(xmacro.rsel3)
save v(xmacro.we4) v(xmacro.csel4)
save v(xmacro.we5) v(xmacro.csel5)
save v(xmacro.we6) v(xmacro.csel6)
save v(xmacro.we7) v(xmacro.csel7)
save v(xmacro.we8) v(xmacro.csel8)
save v(xmacro.we9) v(xmacro.csel9)
save v(xmacro.we10) v(xmacro.csel10)
save v(xmacro.we11) v(xmacro.csel11)
save v(xmacro.we12) v(xmacro.csel12)
save v(xmacro.we13) v(xmacro.csel13)
save v(xmacro.we14) v(xmacro.csel14)
save v(xmacro.we15) v(xmacro.csel15)
save v(xmacro.xarray.xs0_0.xc0.hs) v(xmacro.xarray.xs0_0.xc0.hr)
save v(xmacro.xarray.xs0_0.xc1.hs) v(xmacro.xarray.xs0_0.xc1.hr)
save v(xmacro.xarray.xs0_0.xc2.hs) v(xmacro.xarray.xs0_0.xc2.hr)
save v(xmacro.xarray.xs0_0.xc3.hs) v(xmacro.xarray.xs0_0.xc3.hr)
save v(xmacro.xarray.xs0_1.xc0.hs) v(xmacro.xarray.xs0_1.xc0.hr)
save v(xmacro.xarray.xs0_1.xc1.hs) v(xmacro.xarray.xs0_1.xc1.hr)
save v(xmacro.xarray.xs0_1.xc2.hs) v(xmacro.xarray.xs0_1.xc2.hr)
save v(xmacro.xarray.xs0_1.xc3.hs) v(xmacro.xarray.xs0_1.xc3.hr)
save v(xmacro.xarray.xs0_2.xc0.hs) v(xmacro.xarray.xs0_2.xc0.hr)
save v(xmacro.xarray.xs0_2.xc1.hs) v(xmacro.xarray.xs0_2.xc1.hr)
save v(xmacro.xarray.xs0_2.xc2.hs) v(xmacro.xarray.xs0_2.xc2.hr)
save v(xmacro.xarray.xs0_2.xc3.hs) v(xmacro.xarray.xs0_2.xc3.hr)
save v(xmacro.xarray.xs0_3.xc0.hs) v(xmacro.xarray.xs0_3.xc0.hr)
save v(xmacro.xarray.xs0_3.xc1.hs) v(xmacro.xarray.xs0_3.xc1.hr)
save v(xmacro.xarray.xs0_3.xc2.hs) v(xmacro.xarray.xs0_3.xc2.hr)
save v(xmacro.xarray.xs0_3.xc3.hs) v(xmacro.xarray.xs0_3.xc3.hr)
save v(xmacro.xarray.xs1_0.xc0.hs) v(xmacro.xarray.xs1_0.xc0.hr)
save v(xmacro.xarray.xs1_0.xc1.hs) v(xmacro.xarray.xs1_0.xc1.hr)
save v(xmacro.xarray.xs1_0.xc2.hs) v(xmacro.xarray.xs1_0.xc2.hr)
save v(xmacro.xarray.xs1_0.xc3.hs) v(xmacro.xarray.xs1_0.xc3.hr)
save v(xmacro.xarray.xs1_1.xc0.hs) v(xmacro.xarray.xs1_1.xc0.hr)
save v(xmacro.xarray.xs1_1.xc1.hs) v(xmacro.xarray.xs1_1.xc1.hr)
save v(xmacro.xarray.xs1_1.xc2.hs) v(xmacro.xarray.xs1_1.xc2.hr)
save v(xmacro.xarray.xs1_1.xc3.hs) v(xmacro.xarray.xs1_1.xc3.hr)
save v(xmacro.xarray.xs1_2.xc0.hs) v(xmacro.xarray.xs1_2.xc0.hr)
save v(xmacro.xarray.xs1_2.xc1.hs) v(xmacro.xarray.xs1_2.xc1.hr)
save v(xmacro.xarray.xs1_2.xc2.hs) v(xmacro.xarray.xs1_2.xc2.hr)
save v(xmacro.xarray.xs1_2.xc3.hs) v(xmacro.xarray.xs1_2.xc3.hr)
save v(xmacro.xarray.xs1_3.xc0.hs) v(xmacro.xarray.xs1_3.xc0.hr)
save v(xmacro.xarray.xs1_3.xc1.hs) v(xmacro.xarray.xs1_3.xc1.hr)
save v(xmacro.xarray.xs1_3.xc2.hs) v(xmacro.xarray.xs1_3.xc2.hr)
save v(xmacro.xarray.xs1_3.xc3.hs) v(xmacro.xarray.xs1_3.xc3.hr)
save v(xmacro.xarray.xs2_0.xc0.hs) v(xmacro.xarray.xs2_0.xc0.hr)
save v(xmacro.xarray.xs2_0.xc1.hs) v(xmacro.xarray.xs2_0.xc1.hr)
save v(xmacro.xarray.xs2_0.xc2.hs) v(xmacro.xarray.xs2_0.xc2.hr)
save v(xmacro.xarray.xs2_0.xc3.hs) v(xmacro.xarray.xs2_0.xc3.hr)
save v(xmacro.xarray.xs2_1.xc0.hs) v(xmacro.xarray.xs2_1.xc0.hr)
save v(xmacro.xarray.xs2_1.xc1.hs) v(xmacro.xarray.xs2_1.xc1.hr)
save v(xmacro.xarray.xs2_1.xc2.hs) v(xmacro.xarray.xs2_1.xc2.hr)
save v(xmacro.xarray.xs2_1.xc3.hs) v(xmacro.xarray.xs2_1.xc3.hr)
save v(xmacro.xarray.xs2_2.xc0.hs) v(xmacro.xarray.xs2_2.xc0.hr)
save v(xmacro.xarray.xs2_2.xc1.hs) v(xmacro.xarray.xs2_2.xc1.hr)
save v(xmacro.xarray.xs2_2.xc2.hs) v(xmacro.xarray.xs2_2.xc2.hr)
save v(xmacro.xarray.xs2_2.xc3.hs) v(xmacro.xarray.xs2_2.xc3.hr)
save v(xmacro.xarray.xs2_3.xc0.hs) v(xmacro.xarray.xs2_3.xc0.hr)
save v(xmacro.xarray.xs2_3.xc1.hs) v(xmacro.xarray.xs2_3.xc1.hr)
save v(xmacro.xarray.xs2_3.xc2.hs) v(xmacro.xarray.xs2_3.xc2.hr)
save v(xmacro.xarray.xs2_3.xc3.hs) v(xmacro.xarray.xs2_3.xc3.hr)
save v(xmacro.xarray.xs3_0.xc0.hs) v(xmacro.xarray.xs3_0.xc0.hr)
save v(xmacro.xarray.xs3_0.xc1.hs) v(xmacro.xarray.xs3_0.xc1.hr)
save v(xmacro.xarray.xs3_0.xc2.hs) v(xmacro.xarray.xs3_0.xc2.hr)
save v(xmacro.xarray.xs3_0.xc3.hs) v(xmacro.xarray.xs3_0.xc3.hr)
save v(xmacro.xarray.xs3_1.xc0.hs) v(xmacro.xarray.xs3_1.xc0.hr)
save v(xmacro.xarray.xs3_1.xc1.hs) v(xmacro.xarray.xs3_1.xc1.hr)
save v(xmacro.xarray.xs3_1.xc2.hs) v(xmacro.xarray.xs3_1.xc2.hr)
save v(xmacro.xarray.xs3_1.xc3.hs) v(xmacro.xarray.xs3_1.xc3.hr)
save v(xmacro.xarray.xs3_2.xc0.hs) v(xmacro.xarray.xs3_2.xc0.hr)
save v(xmacro.xarray.xs3_2.xc1.hs) v(xmacro.xarray.xs3_2.xc1.hr)
save v(xmacro.xarray.xs3_2.xc2.hs) v(xmacro.xarray.xs3_2.xc2.hr)
save v(xmacro.xarray.xs3_2.xc3.hs) v(xmacro.xarray.xs3_2.xc3.hr)
save v(xmacro.xarray.xs3_3.xc0.hs) v(xmacro.xarray.xs3_3.xc0.hr)
save v(xmacro.xarray.xs3_3.xc1.hs) v(xmacro.xarray.xs3_3.xc1.hr)
save v(xmacro.xarray.xs3_3.xc2.hs) v(xmacro.xarray.xs3_3.xc2.hr)
save v(xmacro.xarray.xs3_3.xc3.hs) v(xmacro.xarray.xs3_3.xc3.hr)
tran 1n 40u 0 2n uic
meas tran vdda_v avg v(vdda) from=3u to=4u
meas tran vddd_v avg v(vddd) from=3u to=4u
let half = vdda_v / 2

* JUDGED FROM 4 US
* TRIG and START fall at 2.3 us; END, high while the reset lasts, falls by 3.8 us.
echo judged from 4e-6

* SAMPLING INSTANTS
* The last fall of each write enable is its cell's sampling instant in the frozen record.
meas tran sampled0 when v(xmacro.we0)=$&half fall=last
meas tran sampled1 when v(xmacro.we1)=$&half fall=last
meas tran sampled2 when v(xmacro.we2)=$&half fall=last
meas tran sampled3 when v(xmacro.we3)=$&half fall=last
meas tran sampled4 when v(xmacro.we4)=$&half fall=last
meas tran sampled5 when v(xmacro.we5)=$&half fall=last
meas tran sampled6 when v(xmacro.we6)=$&half fall=last
meas tran sampled7 when v(xmacro.we7)=$&half fall=last
meas tran sampled8 when v(xmacro.we8)=$&half fall=last
meas tran sampled9 when v(xmacro.we9)=$&half fall=last
meas tran sampled10 when v(xmacro.we10)=$&half fall=last
meas tran sampled11 when v(xmacro.we11)=$&half fall=last
meas tran sampled12 when v(xmacro.we12)=$&half fall=last
meas tran sampled13 when v(xmacro.we13)=$&half fall=last
meas tran sampled14 when v(xmacro.we14)=$&half fall=last
meas tran sampled15 when v(xmacro.we15)=$&half fall=last

* HOLD VOLTAGES BEFORE THE SCAN, AND THE SOURCES WHEN SAMPLED
let held = v(xmacro.xarray.xs0_0.xc0.hs) - v(xmacro.xarray.xs0_0.xc0.hr)
meas tran hold find held at=4.5u
meas tran source find v(src0) at=$&sampled0
echo cell 0 0 $&hold $&source
let held = v(xmacro.xarray.xs0_0.xc1.hs) - v(xmacro.xarray.xs0_0.xc1.hr)
meas tran hold find held at=4.5u
meas tran source find v(src0) at=$&sampled1
echo cell 0 1 $&hold $&source
let held = v(xmacro.xarray.xs0_0.xc2.hs) - v(xmacro.xarray.xs0_0.xc2.hr)
meas tran hold find held at=4.5u
meas tran source find v(src0) at=$&sampled2
echo cell 0 2 $&hold $&source
let held = v(xmacro.xarray.xs0_0.xc3.hs) - v(xmacro.xarray.xs0_0.xc3.hr)
meas tran hold find held at=4.5u
meas tran source find v(src0) at=$&sampled3
echo cell 0 3 $&hold $&source
let held = v(xmacro.xarray.xs0_1.xc0.hs) - v(xmacro.xarray.xs0_1.xc0.hr)
meas tran hold find held at=4.5u
meas tran source find v(src0) at=$&sampled4
echo cell 0 4 $&hold $&source
let held = v(xmacro.xarray.xs0_1.xc1.hs) - v(xmacro.xarray.xs0_1.xc1.hr)
meas tran hold find held at=4.5u
meas tran source find v(src0) at=$&sampled5
echo cell 0 5 $&hold $&source
let held = v(xmacro.xarray.xs0_1.xc2.hs) - v(xmacro.xarray.xs0_1.xc2.hr)
meas tran hold find held at=4.5u
meas tran source find v(src0) at=$&sampled6
echo cell 0 6 $&hold $&source
let held = v(xmacro.xarray.xs0_1.xc3.hs) - v(xmacro.xarray.xs0_1.xc3.hr)
meas tran hold find held at=4.5u
meas tran source find v(src0) at=$&sampled7
echo cell 0 7 $&hold $&source
let held = v(xmacro.xarray.xs0_2.xc0.hs) - v(xmacro.xarray.xs0_2.xc0.hr)
meas tran hold find held at=4.5u
meas tran source find v(src0) at=$&sampled8
echo cell 0 8 $&hold $&source
let held = v(xmacro.xarray.xs0_2.xc1.hs) - v(xmacro.xarray.xs0_2.xc1.hr)
meas tran hold find held at=4.5u
meas tran source find v(src0) at=$&sampled9
echo cell 0 9 $&hold $&source
let held = v(xmacro.xarray.xs0_2.xc2.hs) - v(xmacro.xarray.xs0_2.xc2.hr)
meas tran hold find held at=4.5u
meas tran source find v(src0) at=$&sampled10
echo cell 0 10 $&hold $&source
let held = v(xmacro.xarray.xs0_2.xc3.hs) - v(xmacro.xarray.xs0_2.xc3.hr)
meas tran hold find held at=4.5u
meas tran source find v(src0) at=$&sampled11
echo cell 0 11 $&hold $&source
let held = v(xmacro.xarray.xs0_3.xc0.hs) - v(xmacro.xarray.xs0_3.xc0.hr)
meas tran hold find held at=4.5u
meas tran source find v(src0) at=$&sampled12
echo cell 0 12 $&hold $&source
let held = v(xmacro.xarray.xs0_3.xc1.hs) - v(xmacro.xarray.xs0_3.xc1.hr)
meas tran hold find held at=4.5u
meas tran source find v(src0) at=$&sampled13
echo cell 0 13 $&hold $&source
let held = v(xmacro.xarray.xs0_3.xc2.hs) - v(xmacro.xarray.xs0_3.xc2.hr)
meas tran hold find held at=4.5u
meas tran source find v(src0) at=$&sampled14
echo cell 0 14 $&hold $&source
let held = v(xmacro.xarray.xs0_3.xc3.hs) - v(xmacro.xarray.xs0_3.xc3.hr)
meas tran hold find held at=4.5u
meas tran source find v(src0) at=$&sampled15
echo cell 0 15 $&hold $&source
let held = v(xmacro.xarray.xs1_0.xc0.hs) - v(xmacro.xarray.xs1_0.xc0.hr)
meas tran hold find held at=4.5u
meas tran source find v(src1) at=$&sampled0
echo cell 1 0 $&hold $&source
let held = v(xmacro.xarray.xs1_0.xc1.hs) - v(xmacro.xarray.xs1_0.xc1.hr)
meas tran hold find held at=4.5u
meas tran source find v(src1) at=$&sampled1
echo cell 1 1 $&hold $&source
let held = v(xmacro.xarray.xs1_0.xc2.hs) - v(xmacro.xarray.xs1_0.xc2.hr)
meas tran hold find held at=4.5u
meas tran source find v(src1) at=$&sampled2
echo cell 1 2 $&hold $&source
let held = v(xmacro.xarray.xs1_0.xc3.hs) - v(xmacro.xarray.xs1_0.xc3.hr)
meas tran hold find held at=4.5u
meas tran source find v(src1) at=$&sampled3
echo cell 1 3 $&hold $&source
let held = v(xmacro.xarray.xs1_1.xc0.hs) - v(xmacro.xarray.xs1_1.xc0.hr)
meas tran hold find held at=4.5u
meas tran source find v(src1) at=$&sampled4
echo cell 1 4 $&hold $&source
let held = v(xmacro.xarray.xs1_1.xc1.hs) - v(xmacro.xarray.xs1_1.xc1.hr)
meas tran hold find held at=4.5u
meas tran source find v(src1) at=$&sampled5
echo cell 1 5 $&hold $&source
let held = v(xmacro.xarray.xs1_1.xc2.hs) - v(xmacro.xarray.xs1_1.xc2.hr)
meas tran hold find held at=4.5u
meas tran source find v(src1) at=$&sampled6
echo cell 1 6 $&hold $&source
let held = v(xmacro.xarray.xs1_1.xc3.hs) - v(xmacro.xarray.xs1_1.xc3.hr)
meas tran hold find held at=4.5u
meas tran source find v(src1) at=$&sampled7
echo cell 1 7 $&hold $&source
let held = v(xmacro.xarray.xs1_2.xc0.hs) - v(xmacro.xarray.xs1_2.xc0.hr)
meas tran hold find held at=4.5u
meas tran source find v(src1) at=$&sampled8
echo cell 1 8 $&hold $&source
let held = v(xmacro.xarray.xs1_2.xc1.hs) - v(xmacro.xarray.xs1_2.xc1.hr)
meas tran hold find held at=4.5u
meas tran source find v(src1) at=$&sampled9
echo cell 1 9 $&hold $&source
let held = v(xmacro.xarray.xs1_2.xc2.hs) - v(xmacro.xarray.xs1_2.xc2.hr)
meas tran hold find held at=4.5u
meas tran source find v(src1) at=$&sampled10
echo cell 1 10 $&hold $&source
let held = v(xmacro.xarray.xs1_2.xc3.hs) - v(xmacro.xarray.xs1_2.xc3.hr)
meas tran hold find held at=4.5u
meas tran source find v(src1) at=$&sampled11
echo cell 1 11 $&hold $&source
let held = v(xmacro.xarray.xs1_3.xc0.hs) - v(xmacro.xarray.xs1_3.xc0.hr)
meas tran hold find held at=4.5u
meas tran source find v(src1) at=$&sampled12
echo cell 1 12 $&hold $&source
let held = v(xmacro.xarray.xs1_3.xc1.hs) - v(xmacro.xarray.xs1_3.xc1.hr)
meas tran hold find held at=4.5u
meas tran source find v(src1) at=$&sampled13
echo cell 1 13 $&hold $&source
let held = v(xmacro.xarray.xs1_3.xc2.hs) - v(xmacro.xarray.xs1_3.xc2.hr)
meas tran hold find held at=4.5u
meas tran source find v(src1) at=$&sampled14
echo cell 1 14 $&hold $&source
let held = v(xmacro.xarray.xs1_3.xc3.hs) - v(xmacro.xarray.xs1_3.xc3.hr)
meas tran hold find held at=4.5u
meas tran source find v(src1) at=$&sampled15
echo cell 1 15 $&hold $&source
let held = v(xmacro.xarray.xs2_0.xc0.hs) - v(xmacro.xarray.xs2_0.xc0.hr)
meas tran hold find held at=4.5u
meas tran source find v(src2) at=$&sampled0
echo cell 2 0 $&hold $&source
let held = v(xmacro.xarray.xs2_0.xc1.hs) - v(xmacro.xarray.xs2_0.xc1.hr)
meas tran hold find held at=4.5u
meas tran source find v(src2) at=$&sampled1
echo cell 2 1 $&hold $&source
let held = v(xmacro.xarray.xs2_0.xc2.hs) - v(xmacro.xarray.xs2_0.xc2.hr)
meas tran hold find held at=4.5u
meas tran source find v(src2) at=$&sampled2
echo cell 2 2 $&hold $&source
let held = v(xmacro.xarray.xs2_0.xc3.hs) - v(xmacro.xarray.xs2_0.xc3.hr)
meas tran hold find held at=4.5u
meas tran source find v(src2) at=$&sampled3
echo cell 2 3 $&hold $&source
let held = v(xmacro.xarray.xs2_1.xc0.hs) - v(xmacro.xarray.xs2_1.xc0.hr)
meas tran hold find held at=4.5u
meas tran source find v(src2) at=$&sampled4
echo cell 2 4 $&hold $&source
let held = v(xmacro.xarray.xs2_1.xc1.hs) - v(xmacro.xarray.xs2_1.xc1.hr)
meas tran hold find held at=4.5u
meas tran source find v(src2) at=$&sampled5
echo cell 2 5 $&hold $&source
let held = v(xmacro.xarray.xs2_1.xc2.hs) - v(xmacro.xarray.xs2_1.xc2.hr)
meas tran hold find held at=4.5u
meas tran source find v(src2) at=$&sampled6
echo cell 2 6 $&hold $&source
let held = v(xmacro.xarray.xs2_1.xc3.hs) - v(xmacro.xarray.xs2_1.xc3.hr)
meas tran hold find held at=4.5u
meas tran source find v(src2) at=$&sampled7
echo cell 2 7 $&hold $&source
let held = v(xmacro.xarray.xs2_2.xc0.hs) - v(xmacro.xarray.xs2_2.xc0.hr)
meas tran hold find held at=4.5u
meas tran source find v(src2) at=$&sampled8
echo cell 2 8 $&hold $&source
let held = v(xmacro.xarray.xs2_2.xc1.hs) - v(xmacro.xarray.xs2_2.xc1.hr)
meas tran hold find held at=4.5u
meas tran source find v(src2) at=$&sampled9
echo cell 2 9 $&hold $&source
let held = v(xmacro.xarray.xs2_2.xc2.hs) - v(xmacro.xarray.xs2_2.xc2.hr)
meas tran hold find held at=4.5u
meas tran source find v(src2) at=$&sampled10
echo cell 2 10 $&hold $&source
let held = v(xmacro.xarray.xs2_2.xc3.hs) - v(xmacro.xarray.xs2_2.xc3.hr)
meas tran hold find held at=4.5u
meas tran source find v(src2) at=$&sampled11
echo cell 2 11 $&hold $&source
let held = v(xmacro.xarray.xs2_3.xc0.hs) - v(xmacro.xarray.xs2_3.xc0.hr)
meas tran hold find held at=4.5u
meas tran source find v(src2) at=$&sampled12
echo cell 2 12 $&hold $&source
let held = v(xmacro.xarray.xs2_3.xc1.hs) - v(xmacro.xarray.xs2_3.xc1.hr)
meas tran hold find held at=4.5u
meas tran source find v(src2) at=$&sampled13
echo cell 2 13 $&hold $&source
let held = v(xmacro.xarray.xs2_3.xc2.hs) - v(xmacro.xarray.xs2_3.xc2.hr)
meas tran hold find held at=4.5u
meas tran source find v(src2) at=$&sampled14
echo cell 2 14 $&hold $&source
let held = v(xmacro.xarray.xs2_3.xc3.hs) - v(xmacro.xarray.xs2_3.xc3.hr)
meas tran hold find held at=4.5u
meas tran source find v(src2) at=$&sampled15
echo cell 2 15 $&hold $&source
let held = v(xmacro.xarray.xs3_0.xc0.hs) - v(xmacro.xarray.xs3_0.xc0.hr)
meas tran hold find held at=4.5u
meas tran source find v(src3) at=$&sampled0
echo cell 3 0 $&hold $&source
let held = v(xmacro.xarray.xs3_0.xc1.hs) - v(xmacro.xarray.xs3_0.xc1.hr)
meas tran hold find held at=4.5u
meas tran source find v(src3) at=$&sampled1
echo cell 3 1 $&hold $&source
let held = v(xmacro.xarray.xs3_0.xc2.hs) - v(xmacro.xarray.xs3_0.xc2.hr)
meas tran hold find held at=4.5u
meas tran source find v(src3) at=$&sampled2
echo cell 3 2 $&hold $&source
let held = v(xmacro.xarray.xs3_0.xc3.hs) - v(xmacro.xarray.xs3_0.xc3.hr)
meas tran hold find held at=4.5u
meas tran source find v(src3) at=$&sampled3
echo cell 3 3 $&hold $&source
let held = v(xmacro.xarray.xs3_1.xc0.hs) - v(xmacro.xarray.xs3_1.xc0.hr)
meas tran hold find held at=4.5u
meas tran source find v(src3) at=$&sampled4
echo cell 3 4 $&hold $&source
let held = v(xmacro.xarray.xs3_1.xc1.hs) - v(xmacro.xarray.xs3_1.xc1.hr)
meas tran hold find held at=4.5u
meas tran source find v(src3) at=$&sampled5
echo cell 3 5 $&hold $&source
let held = v(xmacro.xarray.xs3_1.xc2.hs) - v(xmacro.xarray.xs3_1.xc2.hr)
meas tran hold find held at=4.5u
meas tran source find v(src3) at=$&sampled6
echo cell 3 6 $&hold $&source
let held = v(xmacro.xarray.xs3_1.xc3.hs) - v(xmacro.xarray.xs3_1.xc3.hr)
meas tran hold find held at=4.5u
meas tran source find v(src3) at=$&sampled7
echo cell 3 7 $&hold $&source
let held = v(xmacro.xarray.xs3_2.xc0.hs) - v(xmacro.xarray.xs3_2.xc0.hr)
meas tran hold find held at=4.5u
meas tran source find v(src3) at=$&sampled8
echo cell 3 8 $&hold $&source
let held = v(xmacro.xarray.xs3_2.xc1.hs) - v(xmacro.xarray.xs3_2.xc1.hr)
meas tran hold find held at=4.5u
meas tran source find v(src3) at=$&sampled9
echo cell 3 9 $&hold $&source
let held = v(xmacro.xarray.xs3_2.xc2.hs) - v(xmacro.xarray.xs3_2.xc2.hr)
meas tran hold find held at=4.5u
meas tran source find v(src3) at=$&sampled10
echo cell 3 10 $&hold $&source
let held = v(xmacro.xarray.xs3_2.xc3.hs) - v(xmacro.xarray.xs3_2.xc3.hr)
meas tran hold find held at=4.5u
meas tran source find v(src3) at=$&sampled11
echo cell 3 11 $&hold $&source
let held = v(xmacro.xarray.xs3_3.xc0.hs) - v(xmacro.xarray.xs3_3.xc0.hr)
meas tran hold find held at=4.5u
meas tran source find v(src3) at=$&sampled12
echo cell 3 12 $&hold $&source
let held = v(xmacro.xarray.xs3_3.xc1.hs) - v(xmacro.xarray.xs3_3.xc1.hr)
meas tran hold find held at=4.5u
meas tran source find v(src3) at=$&sampled13
echo cell 3 13 $&hold $&source
let held = v(xmacro.xarray.xs3_3.xc2.hs) - v(xmacro.xarray.xs3_3.xc2.hr)
meas tran hold find held at=4.5u
meas tran source find v(src3) at=$&sampled14
echo cell 3 14 $&hold $&source
let held = v(xmacro.xarray.xs3_3.xc3.hs) - v(xmacro.xarray.xs3_3.xc3.hr)
meas tran hold find held at=4.5u
meas tran source find v(src3) at=$&sampled15
echo cell 3 15 $&hold $&source

* OUTPUT GRID FOR THE JUDGE
let vdiff = v(voutp) - v(voutn)
let endout = v(endl)
let ptr0 = v(ptrl0)
let ptr1 = v(ptrl1)
let ptr2 = v(ptrl2)
let ptr3 = v(ptrl3)
let csel0 = v(xmacro.csel0)
let csel1 = v(xmacro.csel1)
let csel2 = v(xmacro.csel2)
let csel3 = v(xmacro.csel3)
let csel4 = v(xmacro.csel4)
let csel5 = v(xmacro.csel5)
let csel6 = v(xmacro.csel6)
let csel7 = v(xmacro.csel7)
let csel8 = v(xmacro.csel8)
let csel9 = v(xmacro.csel9)
let csel10 = v(xmacro.csel10)
let csel11 = v(xmacro.csel11)
let csel12 = v(xmacro.csel12)
let csel13 = v(xmacro.csel13)
let csel14 = v(xmacro.csel14)
let csel15 = v(xmacro.csel15)
let rsel0 = v(xmacro.rsel0)
let rsel1 = v(xmacro.rsel1)
let rsel2 = v(xmacro.rsel2)
let rsel3 = v(xmacro.rsel3)
linearize vdiff endout ptr0 ptr1 ptr2 ptr3 csel0 csel1 csel2 csel3 csel4 csel5 csel6 csel7 csel8 csel9 csel10 csel11 csel12 csel13 csel14 csel15 rsel0 rsel1 rsel2 rsel3
set wr_singlescale
set wr_vecnames
wrdata pattern.dat vdiff endout ptr0 ptr1 ptr2 ptr3 csel0 csel1 csel2 csel3 csel4 csel5 csel6 csel7 csel8 csel9 csel10 csel11 csel12 csel13 csel14 csel15 rsel0 rsel1 rsel2 rsel3
.endc
.end
