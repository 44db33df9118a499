supply ripple on VDDA through write, hold and read, input-referred
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include busload.sp
.include readpath.sp
.param ripple=50m
* segment period, 3 1/4 periods of the 1 MHz ripple, and the first segment's start
.param period=3.25u first=5u

* SCHEDULE
* Four segments of 3.25 us from 5 us, 4.5 us after VDDA is up. In each, the four cells are written
* 125 ns apart (45 degrees of the 1 MHz ripple), cell 0 at 1.6 V, cell 1 at 2.1 V, cell 2 at 2.6 V
* and cell 3 at 1.6 V again, so the three levels share one write and read cycle, and then read in
* four 500 ns slots. The first segment is not judged: each cell's hold nodes start near 0.3 V at
* power-up, and the drawn slice's 0.249 fF between neighbouring reference hold nodes kicks the held
* neighbour when a cell is first written to VREF (0.51 mV input-referred with no ripple at all, ff,
* when the clean segment was that first write; design review R22), so every later segment starts
* from the same written and read state. The 4.5 us of idle before the first segment lets the bias
* settle: with the first segment at 0.5 us, a run with no ripple at all read up to 0.118 mV
* input-referred against the clean segment (fs, cell 3) and 0.062 mV (ff, cell 0); from 5 us, 0.035
* and 0.026 mV, for 1.4% more timepoints (dev runs). The second segment is the clean one; 50 mV of
* ripple runs through the last two, from the third's start with zero phase, so the fourth begins 90
* degrees later. A segment's timing is the landed bench's, so each cell is written and read at the
* phases the landed bench gave it at its level: the ripple is at 72 + 45 c degrees when cell c's
* write closes and at 72 + 180 c degrees at its reading in the first rippled segment, 90 degrees
* more in the second. Over the row the writes land at 72 to 297 degrees and the readings at 72, 162,
* 252 and 342; the 1.6 V level alone gets writes at 72, 162, 207 and 297 degrees. The ripple runs to
* the end. Idle time costs few timepoints (about 100 a microsecond against about 330 a write and 500
* a read, supply_mismatch at fs), so the segments keep the landed length.

* SUPPLIES
* The phases above are the sine's. BRIPPLE lies from vddaline to vdda, so the line that feeds the
* macro is VDDA less the sine: the supply itself is 180 degrees from each phase the schedule names
* (its writes at 252 to 360 and 0 to 117 degrees, its readings at 252, 342, 72 and 162).
VDDA vdda 0 pwl(0 0 0.5u {vdd})
BRIPPLE vdda vddaline v = 'ripple * ((time > first + 2 * period) ? sin(6.283185e6 * (time - first - 2 * period)) : 0)'
VDDD vddd 0 pwl(0 0 0.5u {vddd})
VREF vref 0 pwl(0 0 0.5u 2.1)
IBIAS vddaline ibias 10u
* The IBIAS pin's route to the bias block, estimated until the macro is drawn: about 1 mm of
* Metal3, 200 fF (the supply_mismatch bench stopped on 'timestep too small' at node ibias without it).
XCPIN ibias 0 cparasitic c=200f
* The source sits at 1.6 V; in each segment it steps 25 ns after a write closes, 50 ns before the
* next opens, through its 200 ohm with 10 ns edges: to 2.1 V for cell 1, 2.6 V for cell 2 and back
* to 1.6 V for cell 3 and the reads, the same in every segment.
VSOURCE source steps pwl(0 0 0.5u 1.6)
VSTEPS steps 0 pwl(0 0 225n 0 235n 0.5 350n 0.5 360n 1.0 475n 1.0 485n 0 {period} 0 r=0 td={first})
RSOURCE source vin 200

* HOST LOGIC, 1.2 V
* Write enables: 50 ns each, cell c from 150 ns + 125 ns c into each segment. Column selects: 490 ns
* each, cell c from 800 ns + 500 ns c into each segment. The row select is their OR, through a kit
* gate as a host would make it.
VWE0 wel0 0 pulse(0 {vddd} {first + 150n} 0.2n 0.2n 50n {period} 4)
VWE1 wel1 0 pulse(0 {vddd} {first + 275n} 0.2n 0.2n 50n {period} 4)
VWE2 wel2 0 pulse(0 {vddd} {first + 400n} 0.2n 0.2n 50n {period} 4)
VWE3 wel3 0 pulse(0 {vddd} {first + 525n} 0.2n 0.2n 50n {period} 4)
VCSEL0 csell0 0 pulse(0 {vddd} {first + 800n} 0.2n 0.2n 490n {period} 4)
VCSEL1 csell1 0 pulse(0 {vddd} {first + 1300n} 0.2n 0.2n 490n {period} 4)
VCSEL2 csell2 0 pulse(0 {vddd} {first + 1800n} 0.2n 0.2n 490n {period} 4)
VCSEL3 csell3 0 pulse(0 {vddd} {first + 2300n} 0.2n 0.2n 490n {period} 4)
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
* to 30 ns past the last reading, 17.45 us
tran 1n 17.48u 0 20n uic
rusage totiter traniter tranpoints trantime
let vdiff = v(voutp) - v(voutn)
let worst = 0

* READINGS 400 NS INTO EACH SLOT, AGAINST THE CLEAN SEGMENT
* segment s (1 clean, 2 and 3 rippled) from 5 us + 3.25 us s, cell c's reading 1.2 us + 500 ns c into it
let first = 5e-6
let period = 3.25e-6
let levels = vector(4)
let levels[0] = 1.6
let levels[1] = 2.1
let levels[2] = 2.6
let levels[3] = 1.6
let readings = vector(12)
let index = 0
while index < 12
  let s = floor(index / 4) + 1
  let c = index - 4 * (s - 1)
  let at = first + period * s + 1.2e-6 + 0.5e-6 * c
  set atime = "$&at"
  let reading = 1e9
  meas tran reading find vdiff at=$atime
  if reading > 1e8
    echo "ERROR: no reading for segment $&s cell $&c"
    quit 1
  end
  let readings[index] = reading
  let index = index + 1
end

* INPUT-REFERRED, OVER THE CHAIN GAIN FROM THE CLEAN READINGS OF CELL 0 (1.6 V) AND CELL 2 (2.6 V)
let chain_gain = (readings[2] - readings[0]) / 1.0
let index = 4
while index < 12
  let s = floor(index / 4) + 1
  let c = index - 4 * (s - 1)
  let level = levels[c]
  let error = (readings[index] - readings[c]) * 1e3
  let error_in = error / chain_gain
  echo "segment $&s cell $&c at $&level V: $&error mV at the output, $&error_in mV input-referred"
  if abs(error) > worst
    let worst = abs(error)
  end
  let index = index + 1
end
let err_in_mv = worst / chain_gain
echo "chain_gain = $&chain_gain"
echo "err_out_mv = $&worst"
echo "err_in_mv = $&err_in_mv"
.endc
.end
