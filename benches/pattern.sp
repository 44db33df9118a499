whole illstore writing and reading a pattern
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/illstore.sp
.include ../spice/array.sp
.include sequencer_logic.sp

* SUPPLIES
* The run starts from zero with the supplies ramping over 1 us: the whole macro's operating point
* does not converge, and a ramp is how it powers up anyway. Over 0.5 us, with the 20 ns maximum
* step, the run stopped at ss on 'timestep too small' at 0.35 us (node vref); over 1 us the first
* 1.3 us ran at all five corners (scratch runs of this landing).
VDDA vdda 0 pwl(0 0 1u {vdd})
VDDD vddd 0 pwl(0 0 1u {vddd})
VREF vref_src 0 pwl(0 0 1u 2.1)
RREF vref_src vref 50
IBIAS vdda ibias 10u

* HOST CLOCKS AND CONTROL
* TRIG and START rise with the logic supply and stay high for two CLKR periods, which resets the
* sequencer at the fourth CLKR edge (2.11 us); END is high until 2.61 us. CLKR edges fall midway
* between CLKW edges.
* CLKW runs for 30 periods from 2.5 us, long enough to carry the reset into the write side, make
* the 18 writes (2.675 to 3.1 us) and let the write side raise stopped (3.175 us). Each CLKW period
* costs the whole macro about 120 timepoints, and nothing that the scan, END or the judge needs is
* clocked by it afterwards; the logic bench runs both clocks free.
* TRIG rises three writes after the reset, so it waits for the full write counter (3.10 us). This
* single macro needs no more: the 1 us hold-off after END is the host's rule for a cascade (R15),
* which the logic bench covers. START is one CLKR period long, after the freeze; the scan runs
* from 5.11 us, END rises at 37.11 us.
VCLKW clkw 0 pulse(0 {vddd} 2.5u 200p 200p 12.3n 25n 30)
VCLKR clkr 0 pulse(0 {vddd} 612.5n 1n 1n 249n 500n)
VTRIG trig 0 pwl(0 0 0.5u {vddd} 1.3125u {vddd} 1.3135u 0 2.7125u 0 2.7135u {vddd} 2.8125u {vddd} 2.8135u 0)
VSTART start 0 pwl(0 0 0.5u {vddd} 1.3125u {vddd} 1.3135u 0 3.3125u 0 3.3135u {vddd} 3.8125u {vddd} 3.8135u 0)
XHOST clkw clkr trig start wel0 wel1 wel2 wel3 wel4 wel5 wel6 wel7 wel8 wel9 wel10 wel11 wel12 wel13 wel14 wel15 csell0 csell1 csell2 csell3 csell4 csell5 csell6 csell7 csell8 csell9 csell10 csell11 csell12 csell13 csell14 csell15 rsell0 rsell1 rsell2 rsell3 endl ptrl0 ptrl1 ptrl2 ptrl3 vddd 0 sequencer_logic

* PATTERN SOURCES, 200 OHMS EACH
* While the cells are written (2.6 to 3.2 us), channel 0 alternates full scale, 1 is a 20 MHz
* full-scale sine, 2 a square wave of 14 write periods' half-period and 3 a staircase of 16 steps.
* Steps fall midway between write edges. The record holds the writes of 2.775 to 3.15 us.
* After the freeze each input is a 125 kHz full-scale sine from 3.4 us, one period over a channel's
* 16 slots, so held cells still see their input move through the off gates. A smooth input keeps
* the scan's timepoints to the select edges: in the landed deck 43% of them followed 2 ns input
* edges every 25 ns.
VIN0 src0 slow0 pulse(1.6 2.6 2611.5n 2n 2n 23n 50n 12)
VIN1 src1 stop1 sin(2.1 0.5 20meg 2.6u 0 45)
* cancels the 20 MHz sine from one of its rising zero crossings on
VSTOP1 stop1 slow1 sin(0 -0.5 20meg 3193.75n 0 0)
VIN2 src2 slow2 pwl(0 1.6 2361.5n 1.6 2363.5n 2.6 2711.5n 2.6 2713.5n 1.6 3061.5n 1.6 3063.5n 2.6)
VIN3 src3 slow3 pwl(0 2.0000 2611.5n 2.0000 2613.5n 2.0667 2636.5n 2.0667 2638.5n 2.1333 2661.5n 2.1333 2663.5n 2.2000 2686.5n 2.2000 2688.5n 2.2667 2711.5n 2.2667 2713.5n 2.3333 2736.5n 2.3333 2738.5n 2.4000 2761.5n 2.4000 2763.5n 2.4667 2786.5n 2.4667 2788.5n 2.5333 2811.5n 2.5333 2813.5n 2.6000 2836.5n 2.6000 2838.5n 1.6000 2861.5n 1.6000 2863.5n 1.6667 2886.5n 1.6667 2888.5n 1.7333 2911.5n 1.7333 2913.5n 1.8000 2936.5n 1.8000 2938.5n 1.8667 2961.5n 1.8667 2963.5n 1.9333 2986.5n 1.9333 2988.5n 2.0000 3011.5n 2.0000 3013.5n 2.0667 3036.5n 2.0667 3038.5n 2.1333 3061.5n 2.1333 3063.5n 2.2000 3086.5n 2.2000 3088.5n 2.2667 3111.5n 2.2667 3113.5n 2.3333 3136.5n 2.3333 3138.5n 2.4000)
* each starts from zero with the phase that keeps its input within 1.6 to 2.6 V
VSLOW0 slow0 0 sin(0.5 0.5 125k 3.4u 0 -90)
VSLOW1 slow1 0 sin(0 0.5 125k 3.4u 0 0)
VSLOW2 slow2 0 sin(-0.5 -0.5 125k 3.4u 0 -90)
VSLOW3 slow3 0 sin(-0.3 0.5 125k 3.4u 0 36.87)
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
save v(xmacro.xarray.xs0_0.xc0_hs) v(xmacro.xarray.xs0_0.xc0_hr)
save v(xmacro.xarray.xs0_0.xc1_hs) v(xmacro.xarray.xs0_0.xc1_hr)
save v(xmacro.xarray.xs0_0.xc2_hs) v(xmacro.xarray.xs0_0.xc2_hr)
save v(xmacro.xarray.xs0_0.xc3_hs) v(xmacro.xarray.xs0_0.xc3_hr)
save v(xmacro.xarray.xs0_1.xc0_hs) v(xmacro.xarray.xs0_1.xc0_hr)
save v(xmacro.xarray.xs0_1.xc1_hs) v(xmacro.xarray.xs0_1.xc1_hr)
save v(xmacro.xarray.xs0_1.xc2_hs) v(xmacro.xarray.xs0_1.xc2_hr)
save v(xmacro.xarray.xs0_1.xc3_hs) v(xmacro.xarray.xs0_1.xc3_hr)
save v(xmacro.xarray.xs0_2.xc0_hs) v(xmacro.xarray.xs0_2.xc0_hr)
save v(xmacro.xarray.xs0_2.xc1_hs) v(xmacro.xarray.xs0_2.xc1_hr)
save v(xmacro.xarray.xs0_2.xc2_hs) v(xmacro.xarray.xs0_2.xc2_hr)
save v(xmacro.xarray.xs0_2.xc3_hs) v(xmacro.xarray.xs0_2.xc3_hr)
save v(xmacro.xarray.xs0_3.xc0_hs) v(xmacro.xarray.xs0_3.xc0_hr)
save v(xmacro.xarray.xs0_3.xc1_hs) v(xmacro.xarray.xs0_3.xc1_hr)
save v(xmacro.xarray.xs0_3.xc2_hs) v(xmacro.xarray.xs0_3.xc2_hr)
save v(xmacro.xarray.xs0_3.xc3_hs) v(xmacro.xarray.xs0_3.xc3_hr)
save v(xmacro.xarray.xs1_0.xc0_hs) v(xmacro.xarray.xs1_0.xc0_hr)
save v(xmacro.xarray.xs1_0.xc1_hs) v(xmacro.xarray.xs1_0.xc1_hr)
save v(xmacro.xarray.xs1_0.xc2_hs) v(xmacro.xarray.xs1_0.xc2_hr)
save v(xmacro.xarray.xs1_0.xc3_hs) v(xmacro.xarray.xs1_0.xc3_hr)
save v(xmacro.xarray.xs1_1.xc0_hs) v(xmacro.xarray.xs1_1.xc0_hr)
save v(xmacro.xarray.xs1_1.xc1_hs) v(xmacro.xarray.xs1_1.xc1_hr)
save v(xmacro.xarray.xs1_1.xc2_hs) v(xmacro.xarray.xs1_1.xc2_hr)
save v(xmacro.xarray.xs1_1.xc3_hs) v(xmacro.xarray.xs1_1.xc3_hr)
save v(xmacro.xarray.xs1_2.xc0_hs) v(xmacro.xarray.xs1_2.xc0_hr)
save v(xmacro.xarray.xs1_2.xc1_hs) v(xmacro.xarray.xs1_2.xc1_hr)
save v(xmacro.xarray.xs1_2.xc2_hs) v(xmacro.xarray.xs1_2.xc2_hr)
save v(xmacro.xarray.xs1_2.xc3_hs) v(xmacro.xarray.xs1_2.xc3_hr)
save v(xmacro.xarray.xs1_3.xc0_hs) v(xmacro.xarray.xs1_3.xc0_hr)
save v(xmacro.xarray.xs1_3.xc1_hs) v(xmacro.xarray.xs1_3.xc1_hr)
save v(xmacro.xarray.xs1_3.xc2_hs) v(xmacro.xarray.xs1_3.xc2_hr)
save v(xmacro.xarray.xs1_3.xc3_hs) v(xmacro.xarray.xs1_3.xc3_hr)
save v(xmacro.xarray.xs2_0.xc0_hs) v(xmacro.xarray.xs2_0.xc0_hr)
save v(xmacro.xarray.xs2_0.xc1_hs) v(xmacro.xarray.xs2_0.xc1_hr)
save v(xmacro.xarray.xs2_0.xc2_hs) v(xmacro.xarray.xs2_0.xc2_hr)
save v(xmacro.xarray.xs2_0.xc3_hs) v(xmacro.xarray.xs2_0.xc3_hr)
save v(xmacro.xarray.xs2_1.xc0_hs) v(xmacro.xarray.xs2_1.xc0_hr)
save v(xmacro.xarray.xs2_1.xc1_hs) v(xmacro.xarray.xs2_1.xc1_hr)
save v(xmacro.xarray.xs2_1.xc2_hs) v(xmacro.xarray.xs2_1.xc2_hr)
save v(xmacro.xarray.xs2_1.xc3_hs) v(xmacro.xarray.xs2_1.xc3_hr)
save v(xmacro.xarray.xs2_2.xc0_hs) v(xmacro.xarray.xs2_2.xc0_hr)
save v(xmacro.xarray.xs2_2.xc1_hs) v(xmacro.xarray.xs2_2.xc1_hr)
save v(xmacro.xarray.xs2_2.xc2_hs) v(xmacro.xarray.xs2_2.xc2_hr)
save v(xmacro.xarray.xs2_2.xc3_hs) v(xmacro.xarray.xs2_2.xc3_hr)
save v(xmacro.xarray.xs2_3.xc0_hs) v(xmacro.xarray.xs2_3.xc0_hr)
save v(xmacro.xarray.xs2_3.xc1_hs) v(xmacro.xarray.xs2_3.xc1_hr)
save v(xmacro.xarray.xs2_3.xc2_hs) v(xmacro.xarray.xs2_3.xc2_hr)
save v(xmacro.xarray.xs2_3.xc3_hs) v(xmacro.xarray.xs2_3.xc3_hr)
save v(xmacro.xarray.xs3_0.xc0_hs) v(xmacro.xarray.xs3_0.xc0_hr)
save v(xmacro.xarray.xs3_0.xc1_hs) v(xmacro.xarray.xs3_0.xc1_hr)
save v(xmacro.xarray.xs3_0.xc2_hs) v(xmacro.xarray.xs3_0.xc2_hr)
save v(xmacro.xarray.xs3_0.xc3_hs) v(xmacro.xarray.xs3_0.xc3_hr)
save v(xmacro.xarray.xs3_1.xc0_hs) v(xmacro.xarray.xs3_1.xc0_hr)
save v(xmacro.xarray.xs3_1.xc1_hs) v(xmacro.xarray.xs3_1.xc1_hr)
save v(xmacro.xarray.xs3_1.xc2_hs) v(xmacro.xarray.xs3_1.xc2_hr)
save v(xmacro.xarray.xs3_1.xc3_hs) v(xmacro.xarray.xs3_1.xc3_hr)
save v(xmacro.xarray.xs3_2.xc0_hs) v(xmacro.xarray.xs3_2.xc0_hr)
save v(xmacro.xarray.xs3_2.xc1_hs) v(xmacro.xarray.xs3_2.xc1_hr)
save v(xmacro.xarray.xs3_2.xc2_hs) v(xmacro.xarray.xs3_2.xc2_hr)
save v(xmacro.xarray.xs3_2.xc3_hs) v(xmacro.xarray.xs3_2.xc3_hr)
save v(xmacro.xarray.xs3_3.xc0_hs) v(xmacro.xarray.xs3_3.xc0_hr)
save v(xmacro.xarray.xs3_3.xc1_hs) v(xmacro.xarray.xs3_3.xc1_hr)
save v(xmacro.xarray.xs3_3.xc2_hs) v(xmacro.xarray.xs3_3.xc2_hr)
save v(xmacro.xarray.xs3_3.xc3_hs) v(xmacro.xarray.xs3_3.xc3_hr)
* The maximum step is 5 ns: at 20 ns and at 10 ns the run stopped at tt on 'timestep too small'
* (node vref, 0.517 us) where the logic supply passes about 0.6 V and the level shifters settle;
* with 5 ns it ran on past it (scratch runs of the exact deck, this landing). At 20 ns the held
* cells and the settled output would need no smaller step. trtol stays at the 1 that the
* XSPICE devices impose: with trtol 3 (set xtrtol=3) and a 20 ns step the 0.5 us supply ramp
* stopped at ss (timestep too small at 0.32 us), and with trtol 1 it stopped too (0.35 us); the
* ramp is now 1 us (SUPPLIES). With trtol 3, against the
* landed deck (2 ns, trtol 1) on the same shortened run at tt, cells sampled 13 ns after a
* full-scale rising step held up to 1.6 mV higher and the others within 0.7 mV (the judge's bound
* is 10 mV); the whole run at tt took 22,910 timepoints in place of 83,449.
tran 1n 37.3u 0 5n uic
meas tran vdda_v avg v(vdda) from=2u to=2.5u
meas tran vddd_v avg v(vddd) from=2u to=2.5u
let half = vdda_v / 2

* JUDGED FROM 2.7 US
* END, high while the reset lasts, falls at 2.61 us.
echo judged from 2.7e-6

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
let held = v(xmacro.xarray.xs0_0.xc0_hs) - v(xmacro.xarray.xs0_0.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled0
echo cell 0 0 $&hold $&source
let held = v(xmacro.xarray.xs0_0.xc1_hs) - v(xmacro.xarray.xs0_0.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled1
echo cell 0 1 $&hold $&source
let held = v(xmacro.xarray.xs0_0.xc2_hs) - v(xmacro.xarray.xs0_0.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled2
echo cell 0 2 $&hold $&source
let held = v(xmacro.xarray.xs0_0.xc3_hs) - v(xmacro.xarray.xs0_0.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled3
echo cell 0 3 $&hold $&source
let held = v(xmacro.xarray.xs0_1.xc0_hs) - v(xmacro.xarray.xs0_1.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled4
echo cell 0 4 $&hold $&source
let held = v(xmacro.xarray.xs0_1.xc1_hs) - v(xmacro.xarray.xs0_1.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled5
echo cell 0 5 $&hold $&source
let held = v(xmacro.xarray.xs0_1.xc2_hs) - v(xmacro.xarray.xs0_1.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled6
echo cell 0 6 $&hold $&source
let held = v(xmacro.xarray.xs0_1.xc3_hs) - v(xmacro.xarray.xs0_1.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled7
echo cell 0 7 $&hold $&source
let held = v(xmacro.xarray.xs0_2.xc0_hs) - v(xmacro.xarray.xs0_2.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled8
echo cell 0 8 $&hold $&source
let held = v(xmacro.xarray.xs0_2.xc1_hs) - v(xmacro.xarray.xs0_2.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled9
echo cell 0 9 $&hold $&source
let held = v(xmacro.xarray.xs0_2.xc2_hs) - v(xmacro.xarray.xs0_2.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled10
echo cell 0 10 $&hold $&source
let held = v(xmacro.xarray.xs0_2.xc3_hs) - v(xmacro.xarray.xs0_2.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled11
echo cell 0 11 $&hold $&source
let held = v(xmacro.xarray.xs0_3.xc0_hs) - v(xmacro.xarray.xs0_3.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled12
echo cell 0 12 $&hold $&source
let held = v(xmacro.xarray.xs0_3.xc1_hs) - v(xmacro.xarray.xs0_3.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled13
echo cell 0 13 $&hold $&source
let held = v(xmacro.xarray.xs0_3.xc2_hs) - v(xmacro.xarray.xs0_3.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled14
echo cell 0 14 $&hold $&source
let held = v(xmacro.xarray.xs0_3.xc3_hs) - v(xmacro.xarray.xs0_3.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled15
echo cell 0 15 $&hold $&source
let held = v(xmacro.xarray.xs1_0.xc0_hs) - v(xmacro.xarray.xs1_0.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled0
echo cell 1 0 $&hold $&source
let held = v(xmacro.xarray.xs1_0.xc1_hs) - v(xmacro.xarray.xs1_0.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled1
echo cell 1 1 $&hold $&source
let held = v(xmacro.xarray.xs1_0.xc2_hs) - v(xmacro.xarray.xs1_0.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled2
echo cell 1 2 $&hold $&source
let held = v(xmacro.xarray.xs1_0.xc3_hs) - v(xmacro.xarray.xs1_0.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled3
echo cell 1 3 $&hold $&source
let held = v(xmacro.xarray.xs1_1.xc0_hs) - v(xmacro.xarray.xs1_1.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled4
echo cell 1 4 $&hold $&source
let held = v(xmacro.xarray.xs1_1.xc1_hs) - v(xmacro.xarray.xs1_1.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled5
echo cell 1 5 $&hold $&source
let held = v(xmacro.xarray.xs1_1.xc2_hs) - v(xmacro.xarray.xs1_1.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled6
echo cell 1 6 $&hold $&source
let held = v(xmacro.xarray.xs1_1.xc3_hs) - v(xmacro.xarray.xs1_1.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled7
echo cell 1 7 $&hold $&source
let held = v(xmacro.xarray.xs1_2.xc0_hs) - v(xmacro.xarray.xs1_2.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled8
echo cell 1 8 $&hold $&source
let held = v(xmacro.xarray.xs1_2.xc1_hs) - v(xmacro.xarray.xs1_2.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled9
echo cell 1 9 $&hold $&source
let held = v(xmacro.xarray.xs1_2.xc2_hs) - v(xmacro.xarray.xs1_2.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled10
echo cell 1 10 $&hold $&source
let held = v(xmacro.xarray.xs1_2.xc3_hs) - v(xmacro.xarray.xs1_2.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled11
echo cell 1 11 $&hold $&source
let held = v(xmacro.xarray.xs1_3.xc0_hs) - v(xmacro.xarray.xs1_3.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled12
echo cell 1 12 $&hold $&source
let held = v(xmacro.xarray.xs1_3.xc1_hs) - v(xmacro.xarray.xs1_3.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled13
echo cell 1 13 $&hold $&source
let held = v(xmacro.xarray.xs1_3.xc2_hs) - v(xmacro.xarray.xs1_3.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled14
echo cell 1 14 $&hold $&source
let held = v(xmacro.xarray.xs1_3.xc3_hs) - v(xmacro.xarray.xs1_3.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled15
echo cell 1 15 $&hold $&source
let held = v(xmacro.xarray.xs2_0.xc0_hs) - v(xmacro.xarray.xs2_0.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled0
echo cell 2 0 $&hold $&source
let held = v(xmacro.xarray.xs2_0.xc1_hs) - v(xmacro.xarray.xs2_0.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled1
echo cell 2 1 $&hold $&source
let held = v(xmacro.xarray.xs2_0.xc2_hs) - v(xmacro.xarray.xs2_0.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled2
echo cell 2 2 $&hold $&source
let held = v(xmacro.xarray.xs2_0.xc3_hs) - v(xmacro.xarray.xs2_0.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled3
echo cell 2 3 $&hold $&source
let held = v(xmacro.xarray.xs2_1.xc0_hs) - v(xmacro.xarray.xs2_1.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled4
echo cell 2 4 $&hold $&source
let held = v(xmacro.xarray.xs2_1.xc1_hs) - v(xmacro.xarray.xs2_1.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled5
echo cell 2 5 $&hold $&source
let held = v(xmacro.xarray.xs2_1.xc2_hs) - v(xmacro.xarray.xs2_1.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled6
echo cell 2 6 $&hold $&source
let held = v(xmacro.xarray.xs2_1.xc3_hs) - v(xmacro.xarray.xs2_1.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled7
echo cell 2 7 $&hold $&source
let held = v(xmacro.xarray.xs2_2.xc0_hs) - v(xmacro.xarray.xs2_2.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled8
echo cell 2 8 $&hold $&source
let held = v(xmacro.xarray.xs2_2.xc1_hs) - v(xmacro.xarray.xs2_2.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled9
echo cell 2 9 $&hold $&source
let held = v(xmacro.xarray.xs2_2.xc2_hs) - v(xmacro.xarray.xs2_2.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled10
echo cell 2 10 $&hold $&source
let held = v(xmacro.xarray.xs2_2.xc3_hs) - v(xmacro.xarray.xs2_2.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled11
echo cell 2 11 $&hold $&source
let held = v(xmacro.xarray.xs2_3.xc0_hs) - v(xmacro.xarray.xs2_3.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled12
echo cell 2 12 $&hold $&source
let held = v(xmacro.xarray.xs2_3.xc1_hs) - v(xmacro.xarray.xs2_3.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled13
echo cell 2 13 $&hold $&source
let held = v(xmacro.xarray.xs2_3.xc2_hs) - v(xmacro.xarray.xs2_3.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled14
echo cell 2 14 $&hold $&source
let held = v(xmacro.xarray.xs2_3.xc3_hs) - v(xmacro.xarray.xs2_3.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled15
echo cell 2 15 $&hold $&source
let held = v(xmacro.xarray.xs3_0.xc0_hs) - v(xmacro.xarray.xs3_0.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled0
echo cell 3 0 $&hold $&source
let held = v(xmacro.xarray.xs3_0.xc1_hs) - v(xmacro.xarray.xs3_0.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled1
echo cell 3 1 $&hold $&source
let held = v(xmacro.xarray.xs3_0.xc2_hs) - v(xmacro.xarray.xs3_0.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled2
echo cell 3 2 $&hold $&source
let held = v(xmacro.xarray.xs3_0.xc3_hs) - v(xmacro.xarray.xs3_0.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled3
echo cell 3 3 $&hold $&source
let held = v(xmacro.xarray.xs3_1.xc0_hs) - v(xmacro.xarray.xs3_1.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled4
echo cell 3 4 $&hold $&source
let held = v(xmacro.xarray.xs3_1.xc1_hs) - v(xmacro.xarray.xs3_1.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled5
echo cell 3 5 $&hold $&source
let held = v(xmacro.xarray.xs3_1.xc2_hs) - v(xmacro.xarray.xs3_1.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled6
echo cell 3 6 $&hold $&source
let held = v(xmacro.xarray.xs3_1.xc3_hs) - v(xmacro.xarray.xs3_1.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled7
echo cell 3 7 $&hold $&source
let held = v(xmacro.xarray.xs3_2.xc0_hs) - v(xmacro.xarray.xs3_2.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled8
echo cell 3 8 $&hold $&source
let held = v(xmacro.xarray.xs3_2.xc1_hs) - v(xmacro.xarray.xs3_2.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled9
echo cell 3 9 $&hold $&source
let held = v(xmacro.xarray.xs3_2.xc2_hs) - v(xmacro.xarray.xs3_2.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled10
echo cell 3 10 $&hold $&source
let held = v(xmacro.xarray.xs3_2.xc3_hs) - v(xmacro.xarray.xs3_2.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled11
echo cell 3 11 $&hold $&source
let held = v(xmacro.xarray.xs3_3.xc0_hs) - v(xmacro.xarray.xs3_3.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled12
echo cell 3 12 $&hold $&source
let held = v(xmacro.xarray.xs3_3.xc1_hs) - v(xmacro.xarray.xs3_3.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled13
echo cell 3 13 $&hold $&source
let held = v(xmacro.xarray.xs3_3.xc2_hs) - v(xmacro.xarray.xs3_3.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled14
echo cell 3 14 $&hold $&source
let held = v(xmacro.xarray.xs3_3.xc3_hs) - v(xmacro.xarray.xs3_3.xc3_hr)
meas tran hold find held at=3.35u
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
rusage all
.endc
.end
