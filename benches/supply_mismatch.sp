supply ripple under mismatch: the supply bench cut to its worst level and phases
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include busload.sp
.include readpath.sp
.param ripple=50m

* SCHEDULE
* The supply bench cut to its worst level at fs, the corner where the halves' match matters most:
* VIN 1.6 V, cell 0. After the supply ramp, the four cells are written once from 1.15 us, so that
* the clean segment is not the first write after power-up: the drawn slice's neighbouring reference
* hold nodes couple, and a first write from about 0.3 V to VREF kicks the held neighbour (design
* review R22). Three segments of 2.25 us from 2.5 us then write cell 0 and read it twice, 650 ns and
* 1150 ns after its write starts, half a ripple period apart: the first segment clean, the next two
* with the ripple, which starts with the second at zero phase, so the third falls 90 degrees later.
* As in the supply bench, the readings give the term frozen at the write and the term at the
* reading apart, and the figure is the sum of their amplitudes, the error at the worst phases of
* write and read taken freely. Cells 1 to 3 are not written again: once written, a write of cell 1
* rewrites its reference hold node with the VREF it holds, and its WE and WEB lines reach cell 0's
* hold nodes through 2.6 aF (extraction), a few microvolts; each write costs the run about 330
* timepoints. Mismatch moves the halves' match, which these readings against the clean ones show;
* the whole bench's levels stay in supply.

* SUPPLIES
* BRIPPLE lies from vddaline to vdda, so the line that feeds the macro is VDDA less the sine.
VDDA vdda 0 pwl(0 0 0.5u {vdd})
BRIPPLE vdda vddaline v = 'ripple * (time > 4.75u ? sin(6.283185e6 * (time - 4.75u)) : 0)'
VDDD vddd 0 pwl(0 0 0.5u {vddd})
VREF vref 0 pwl(0 0 0.5u 2.1)
IBIAS vddaline ibias 10u
* The IBIAS pin's route to the bias block, estimated until the macro is drawn: about 1 mm of
* Metal3, 200 fF. Without it, sample 8 of the mismatch row stopped at fs on 'timestep too small'
* at node ibias (3.31 us, the select edge; CI run of the last landing); with it that sample gave
* 0.683 mV, as with a 10 ns maximum step (0.682 mV) or trtol 1 (0.682 mV) (dev runs).
XCPIN ibias 0 cparasitic c=200f
VSOURCE source 0 pwl(0 0 0.5u 1.6)
RSOURCE source vin 200

* HOST LOGIC, 1.2 V: EVERY CELL WRITTEN ONCE, THEN CELL 0 WRITTEN AND READ TWICE IN EACH SEGMENT
VWE0 wel0 wel0b pulse(0 {vddd} 1150n 0.2n 0.2n 50n 1500n 1)
VWE0B wel0b 0 pulse(0 {vddd} 2650n 0.2n 0.2n 50n 2250n 3)
VWE1 wel1 0 pulse(0 {vddd} 1275n 0.2n 0.2n 50n 1500n 1)
VWE2 wel2 0 pulse(0 {vddd} 1400n 0.2n 0.2n 50n 1500n 1)
VWE3 wel3 0 pulse(0 {vddd} 1525n 0.2n 0.2n 50n 1500n 1)
VCSEL0 csell0 csell0b pulse(0 {vddd} 3300n 0.2n 0.2n 490n 2250n 3)
VCSEL0B csell0b 0 pulse(0 {vddd} 3800n 0.2n 0.2n 490n 2250n 3)
VCSEL1 csell1 0 0
VCSEL2 csell2 0 0
VCSEL3 csell3 0 0
XOR rsell csell0 csell1 csell2 csell3 vddd 0 sg13g2_or4_1

* BUFFERS AND LEVEL SHIFTERS OF THE SWITCHING LINES
XBUFWE0 bwe0 wel0 vddd 0 sg13g2_buf_1
XBUFWE1 bwe1 wel1 vddd 0 sg13g2_buf_1
XBUFWE2 bwe2 wel2 vddd 0 sg13g2_buf_1
XBUFWE3 bwe3 wel3 vddd 0 sg13g2_buf_1
XBUFCSEL0 bcsel0 csell0 vddd 0 sg13g2_buf_1
XBUFCSEL1 bcsel1 csell1 vddd 0 sg13g2_buf_1
XBUFCSEL2 bcsel2 csell2 vddd 0 sg13g2_buf_1
XBUFCSEL3 bcsel3 csell3 vddd 0 sg13g2_buf_1
XBUFRSEL brsel rsell vddd 0 sg13g2_buf_1
XSHIFTWE0 bwe0 we0 web0 vddd vddaline 0 lvlshift delay=28u
XSHIFTWE1 bwe1 we1 web1 vddd vddaline 0 lvlshift delay=28u
XSHIFTWE2 bwe2 we2 web2 vddd vddaline 0 lvlshift delay=28u
XSHIFTWE3 bwe3 we3 web3 vddd vddaline 0 lvlshift delay=28u
XSHIFTCSEL0 bcsel0 csel0 cselb0 vddd vddaline 0 lvlshift
XSHIFTCSEL1 bcsel1 csel1 cselb1 vddd vddaline 0 lvlshift
XSHIFTCSEL2 bcsel2 csel2 cselb2 vddd vddaline 0 lvlshift
XSHIFTCSEL3 bcsel3 csel3 cselb3 vddd vddaline 0 lvlshift
XSHIFTRSEL brsel rsel rselb vddd vddaline 0 lvlshift

* SLICE AND READOUT AT THE MIDDLE GAIN CODE
* The trim lines are static: a shifter's output high is VDDA through its on pmos, so G3 is tied to
* the rippling VDDA and the rest to VSSA, as the four static shifters would hold them.
XPATH vin vref ibias we0 we1 we2 we3 web0 web1 web2 web3 rsel csel0 csel1 csel2 csel3 0 0 0 vddaline vddaline vddaline vddaline 0 voutp voutn vddaline 0 slicepath

.option klu
.control
set num_threads=1
save v(voutp) v(voutn)
* A 10 ns maximum step: with 20 ns, one sample stopped on 'timestep too small' at node ibias on a
* select edge, with the cascoded bus sources (dev run)
tran 1n 8.73u 0 10n uic
rusage totiter traniter tranpoints trantime
let vdiff = v(voutp) - v(voutn)

* READINGS 400 NS INTO EACH SLOT, SEGMENTS FROM 2.5 US, 4.75 US AND 7.0 US
let readings = vector(6)
let index = 0
while index < 6
  let at = 3.7e-6 + 2.25e-6 * floor(index / 2) + 0.5e-6 * (index - 2 * floor(index / 2))
  set atime = "$&at"
  let reading = 1e9
  meas tran reading find vdiff at=$atime
  if reading > 1e8
    echo "ERROR: no reading at $atime"
    quit 1
  end
  let readings[index] = reading
  let index = index + 1
end

* WRITE AND READ TERMS, AGAINST THE CLEAN SEGMENT
let second_a = readings[2] - readings[0]
let second_b = readings[3] - readings[1]
let third_a = readings[4] - readings[0]
let third_b = readings[5] - readings[1]
let write_term = sqrt(((second_a + second_b) / 2) ^ 2 + ((third_a + third_b) / 2) ^ 2) * 1e3
let read_term = sqrt(((second_a - second_b) / 2) ^ 2 + ((third_a - third_b) / 2) ^ 2) * 1e3
let err_out_mv = write_term + read_term
* chain gain from the clean first reading of a 0.5 V input below VREF
let chain_gain = readings[0] / (1.6 - 2.1)
let write_in = write_term / chain_gain
let read_in = read_term / chain_gain
let err_in_mv = err_out_mv / chain_gain
echo "write term $&write_in mV, read term $&read_in mV input-referred"
echo "err_out_mv = $&err_out_mv"
echo "chain_gain = $&chain_gain"
echo "err_in_mv = $&err_in_mv"
.endc
.end
