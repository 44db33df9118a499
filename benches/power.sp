power of the whole macro while reading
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
* The host's buffers and the RTL have their own supply, outside the macro's power.
VHOST vhost 0 pwl(0 0 1u {vddd})
VREF vref_src 0 pwl(0 0 1u 2.1)
RREF vref_src vref 50
IBIAS vdda ibias 10u

* HOST CLOCKS AND CONTROL
* The pattern bench's sequence: TRIG and START high for two CLKR periods reset the sequencer at
* 2.11 us, 18 writes from 2.675 us, TRIG taken at 3.10 us, START after the freeze, scan from
* 5.11 us. CLKW reaches the macro only through the sequencer (RTL in d_cosim, whose power the post
* script adds from the flow's report), and the write enables stay static while the macro reads.
* CLKW makes the 30 periods that the writes need from 2.5 us, as in the pattern bench, and runs free
* again from 5.3 us, in phase, before and through the three slots measured: the power is read with
* the host's clocks running. From 3.25 to 5.3 us nothing that the row reads is clocked by it, and its
* 82 edges there cost the run more than the rest of it (4.45596 mW with CLKW free throughout,
* 4.45555 mW with this schedule, 1,430 and 590 CPU-seconds at tt on a loaded machine, dev runs).
VCLKW clkw clkwfree pulse(0 {vddd} 2.5u 200p 200p 12.3n 25n 30)
VCLKWFREE clkwfree 0 pulse(0 {vddd} 5.3u 200p 200p 12.3n 25n)
VCLKR clkr 0 pulse(0 {vddd} 612.5n 1n 1n 249n 500n)
VTRIG trig 0 pwl(0 0 0.5u {vddd} 1.3125u {vddd} 1.3135u 0 2.7125u 0 2.7135u {vddd} 2.8125u {vddd} 2.8135u 0)
VSTART start 0 pwl(0 0 0.5u {vddd} 1.3125u {vddd} 1.3135u 0 3.3125u 0 3.3135u {vddd} 3.8125u {vddd} 3.8135u 0)
XHOST clkw clkr trig start wel0 wel1 wel2 wel3 wel4 wel5 wel6 wel7 wel8 wel9 wel10 wel11 wel12 wel13 wel14 wel15 csell0 csell1 csell2 csell3 csell4 csell5 csell6 csell7 csell8 csell9 csell10 csell11 csell12 csell13 csell14 csell15 rsell0 rsell1 rsell2 rsell3 endl ptrl0 ptrl1 ptrl2 ptrl3 vhost 0 sequencer_logic

* PATTERN SOURCES, 200 OHMS EACH
* While the cells are written (2.6 to 3.2 us), channel 0 alternates full scale, 1 is a 20 MHz
* full-scale sine, 2 a square wave of 14 write periods' half-period and 3 a staircase of 16 steps.
* Steps fall midway between write edges. The record holds the writes of 2.775 to 3.15 us.
* After the freeze each input is a 125 kHz full-scale sine from 3.4 us, one period over a channel's
* 16 slots, so held cells still see their input move through the off gates. A smooth input keeps
* the scan's timepoints to the select edges; 2 ns edges every 25 ns would double them.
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

* An average over three slots needs no more than reltol 1e-3, which halves the timepoints.
.option klu reltol=1e-3

.control
save v(vdda) v(vddd) i(vdda) i(vddd) v(voutp) v(voutn)
* TRUNCATION TOLERANCE BY PHASE
* The XSPICE bridges set trtol to 1 for the whole run. The power-up keeps it: the whole macro's
* operating point comes from the supplies' ramp, and with trtol 7 from the start the run stopped at
* 0.518 us on 'timestep too small' (node vref), where the logic supply passes 0.6 V (dev run at tt).
* From 2.5 us, powered up and reset, trtol is ngspice's default 7, set at a stop; the power differed
* from the trtol 1 run's by 0.01% (above).
stop when time > 2.5u
tran 1n 6.9u 0 20n uic
rusage time traniter tranpoints
set xtrtol=7
delete all
resume

* READOUT POWER, SLOTS ONE TO THREE OF THE SCAN
* From 250 ns into the first slot over three CLKR periods, as the landed deck measured.
let panalog = -v(vdda) * i(vdda)
let plogic = -v(vddd) * i(vddd)
meas tran analog_w avg panalog from=5.3625u to=6.8625u
meas tran logic_w avg plogic from=5.3625u to=6.8625u
let p_macro_mw = (analog_w + logic_w) * 1e3
let p_logic_mw = logic_w * 1e3
let p_analog_mw = analog_w * 1e3
echo "p_analog_mw = $&p_analog_mw"
echo "p_logic_mw = $&p_logic_mw"
echo "p_macro_mw = $&p_macro_mw"
rusage all
.endc
.end
