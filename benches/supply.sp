supply ripple on VDDA through write, hold and read, input-referred
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include busload.sp
.include readpath.sp
.param ripple=50m

* SCHEDULE
* After 2.5 us of start-up, three blocks of 9.75 us hold VIN at 1.6, 2.1 and 2.6 V. Each block has
* three segments 3.25 us apart; in each, the four cells are written 125 ns apart (45 degrees of the
* 1 MHz ripple) and then read in four 500 ns slots. The first segment of a block is clean; 50 mV of
* ripple runs through the second and third, starting at the second with zero phase, so the third
* is 90 degrees later (3.25 periods): write and read land on eight ripple phases over 180 degrees.
* The ripple stops at a zero crossing after six periods, before the next block's level step.

* SUPPLIES
VDDA vdda 0 pwl(0 0 0.5u {vdd})
BRIPPLE vdda vddaline v = 'ripple * ((time > 5.75u && time < 11.75u) ? sin(6.283185e6 * (time - 5.75u)) : (time > 15.5u && time < 21.5u) ? sin(6.283185e6 * (time - 15.5u)) : (time > 25.25u && time < 31.25u) ? sin(6.283185e6 * (time - 25.25u)) : 0)'
VDDD vddd 0 pwl(0 0 0.5u {vddd})
VREF vref 0 pwl(0 0 0.5u 2.1)
IBIAS vddaline ibias 10u
* The IBIAS pin's route to the bias block, estimated until the macro is drawn: about 1 mm of
* Metal3, 200 fF. Without it, sample 8 of the mismatch row stopped at fs on 'timestep too small'
* at node ibias (3.31 us, the select edge; CI run of the last landing); with it that sample gave
* 0.683 mV, as with a 10 ns maximum step (0.682 mV) or trtol 1 (0.682 mV) (dev runs).
XCPIN ibias 0 cparasitic c=200f
* the level steps 200 ns before a block starts, after the last read of the one before
VSOURCE source 0 pwl(0 0 0.5u 1.6 12.05u 1.6 12.06u 2.1 21.8u 2.1 21.81u 2.6)
RSOURCE source vin 200

* HOST LOGIC, 1.2 V, NINE SEGMENTS
* Write enables: 50 ns each, cell c from 2.65 us + 125 ns c. Column selects: 490 ns each, cell c
* from 3.3 us + 500 ns c. The row select is their OR, through a kit gate as a host would make it.
VWE0 wel0 0 pulse(0 {vddd} 2650n 0.2n 0.2n 50n 3250n 9)
VWE1 wel1 0 pulse(0 {vddd} 2775n 0.2n 0.2n 50n 3250n 9)
VWE2 wel2 0 pulse(0 {vddd} 2900n 0.2n 0.2n 50n 3250n 9)
VWE3 wel3 0 pulse(0 {vddd} 3025n 0.2n 0.2n 50n 3250n 9)
VCSEL0 csell0 0 pulse(0 {vddd} 3300n 0.2n 0.2n 490n 3250n 9)
VCSEL1 csell1 0 pulse(0 {vddd} 3800n 0.2n 0.2n 490n 3250n 9)
VCSEL2 csell2 0 pulse(0 {vddd} 4300n 0.2n 0.2n 490n 3250n 9)
VCSEL3 csell3 0 pulse(0 {vddd} 4800n 0.2n 0.2n 490n 3250n 9)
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
tran 1n 31.75u 0 20n uic
rusage totiter traniter tranpoints
let vdiff = v(voutp) - v(voutn)
let worst = 0

* READINGS 400 NS INTO EACH SLOT, AGAINST THE BLOCK'S CLEAN SEGMENT
* block start 2.5 us + 9.75 us b, segment 3.25 us s, cell slot 3.7 us + 500 ns c from the block
let blocks = vector(3)
let readings = vector(36)
let index = 0
while index < 36
  let b = floor(index / 12)
  let s = floor((index - 12 * b) / 4)
  let c = index - 12 * b - 4 * s
  let at = 2.5e-6 + 9.75e-6 * b + 3.25e-6 * s + 1.2e-6 + 0.5e-6 * c
  set atime = "$&at"
  meas tran reading find vdiff at=$atime
  let readings[index] = reading
  let index = index + 1
end
let index = 0
while index < 36
  let b = floor(index / 12)
  let s = floor((index - 12 * b) / 4)
  let c = index - 12 * b - 4 * s
  if s > 0
    let error = abs(readings[index] - readings[12 * b + c]) * 1e3
    echo "level block $&b segment $&s cell $&c: $&error mV at the output"
    if error > worst
      let worst = error
    end
  end
  let index = index + 1
end

* INPUT-REFERRED, OVER THE CHAIN GAIN FROM THE CLEAN READINGS AT 1.6 AND 2.6 V
let chain_gain = (readings[24] - readings[0]) / 1.0
let err_in_mv = worst / chain_gain
echo "chain_gain = $&chain_gain"
echo "err_out_mv = $&worst"
echo "err_in_mv = $&err_in_mv"
.endc
.end
