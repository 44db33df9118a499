power of the whole macro while reading
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/illstore.sp
.include ../spice/array.sp
.include sequencer_logic.sp

* SUPPLIES
* The run starts from zero with the supplies ramping over 0.5 us: the whole macro's operating point
* does not converge, and a ramp is how it powers up anyway.
VDDA vdda 0 pwl(0 0 0.5u {vdd})
VDDD vddd 0 pwl(0 0 0.5u {vddd})
* The host's buffers and the RTL have their own supply, outside the macro's power.
VHOST vhost 0 pwl(0 0 0.5u {vddd})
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
XHOST clkw clkr trig start wel0 wel1 wel2 wel3 wel4 wel5 wel6 wel7 wel8 wel9 wel10 wel11 wel12 wel13 wel14 wel15 csell0 csell1 csell2 csell3 csell4 csell5 csell6 csell7 csell8 csell9 csell10 csell11 csell12 csell13 csell14 csell15 rsell0 rsell1 rsell2 rsell3 endl ptrl0 ptrl1 ptrl2 ptrl3 vhost 0 sequencer_logic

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
save v(vdda) v(vddd) i(vdda) i(vddd) v(voutp) v(voutn)
tran 1n 8.5u 0 2n uic

* READOUT POWER, SLOTS TWO TO FOUR OF THE SCAN
let panalog = -v(vdda) * i(vdda)
let plogic = -v(vddd) * i(vddd)
meas tran analog_w avg panalog from=6.5u to=8u
meas tran logic_w avg plogic from=6.5u to=8u
let p_read_mw = (analog_w + logic_w) * 1e3
let p_logic_mw = logic_w * 1e3
let p_analog_mw = analog_w * 1e3
echo "p_analog_mw = $&p_analog_mw"
echo "p_logic_mw = $&p_logic_mw"
echo "p_read_mw = $&p_read_mw"
.endc
.end
