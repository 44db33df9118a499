supply ripple on VDDA through write, hold and read, input-referred
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include busload.sp
.include readpath.sp
.param ripple=50m
* segment period, 5 1/4 periods of the 1 MHz ripple, and the first segment's start
.param period=5.25u first=5u

* SCHEDULE
* Four segments of 5.25 us from 5 us, 4.5 us after VDDA is up. In each, the four cells are written
* 125 ns apart (45 degrees of the 1 MHz ripple), cell 0 at 1.6 V, cell 1 at 2.1 V, cell 2 at 2.6 V
* and cell 3 at 1.6 V again, so the three levels share one write and read cycle. From the second
* segment on, they are then read in eight 500 ns slots, each cell twice: cells 0, 1, 2, 3, 1, 0, 3,
* 2. A cell's two readings are three or five slots apart, half a ripple period modulo whole ones,
* after the same write. The first segment only writes: each cell's hold nodes start near 0.3 V at
* power-up, and the drawn slice's 0.249 fF between neighbouring reference hold nodes kicks the held
* neighbour when a cell is first written to VREF (0.51 mV input-referred with no ripple at all, ff,
* when the clean segment was that first write; design review R22). The 4.5 us of idle before it
* lets the bias settle. With no ripple at all the bench's figure is 0.011 mV (fs, dev run). The
* second segment is the clean one; 50 mV of ripple runs through the last two, from the third's start
* with zero phase, so the fourth's writes and readings fall 90 degrees later than the third's. The
* ripple runs to the end.

* ERROR AT THE WORST PHASES
* The ripple leaves a cell two terms: one frozen when its write closes and one at its reading, each
* a 1 MHz sinusoid of the phase at that instant. The ripple is not locked to either clock and a
* cell is read any time after its write, so the two phases are free and the worst error is the sum
* of the two terms' amplitudes. Two readings of one write half a period apart give the write term
* as their mean and the read term as half their difference; the two rippled segments give each
* term at two phases 90 degrees apart, so its amplitude is their root sum of squares. A shift of every
* reading under ripple, the same at any phase (about 0.02 mV at fs, dev runs at four write phases),
* is not told apart from the write term by two phases; it moves the figure by about as much.

* SUPPLIES
* BRIPPLE lies from vddaline to vdda, so the line that feeds the macro is VDDA less the sine.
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
* each, slot k from 800 ns + 500 ns k into each segment, two pulses in series for a cell's two
* slots. The row select is their OR, through a kit gate as a host would make it.
VWE0 wel0 0 pulse(0 {vddd} {first + 150n} 0.2n 0.2n 50n {period} 4)
VWE1 wel1 0 pulse(0 {vddd} {first + 275n} 0.2n 0.2n 50n {period} 4)
VWE2 wel2 0 pulse(0 {vddd} {first + 400n} 0.2n 0.2n 50n {period} 4)
VWE3 wel3 0 pulse(0 {vddd} {first + 525n} 0.2n 0.2n 50n {period} 4)
VCSEL0 csell0 csell0b pulse(0 {vddd} {first + period + 800n} 0.2n 0.2n 490n {period} 3)
VCSEL0B csell0b 0 pulse(0 {vddd} {first + period + 3300n} 0.2n 0.2n 490n {period} 3)
VCSEL1 csell1 csell1b pulse(0 {vddd} {first + period + 1300n} 0.2n 0.2n 490n {period} 3)
VCSEL1B csell1b 0 pulse(0 {vddd} {first + period + 2800n} 0.2n 0.2n 490n {period} 3)
VCSEL2 csell2 csell2b pulse(0 {vddd} {first + period + 1800n} 0.2n 0.2n 490n {period} 3)
VCSEL2B csell2b 0 pulse(0 {vddd} {first + period + 4300n} 0.2n 0.2n 490n {period} 3)
VCSEL3 csell3 csell3b pulse(0 {vddd} {first + period + 2300n} 0.2n 0.2n 490n {period} 3)
VCSEL3B csell3b 0 pulse(0 {vddd} {first + period + 3800n} 0.2n 0.2n 490n {period} 3)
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
* to 30 ns past the last reading, 25.45 us
tran 1n 25.48u 0 20n uic
rusage totiter traniter tranpoints trantime
let vdiff = v(voutp) - v(voutn)

* READINGS 400 NS INTO EACH SLOT
* segment s (1 clean, 2 and 3 rippled) from 5 us + 5.25 us s, slot k's reading 1.2 us + 500 ns k
* into it; cell c is read in slots first_slot[c] and second_slot[c]
let first = 5e-6
let period = 5.25e-6
let levels = vector(4)
let levels[0] = 1.6
let levels[1] = 2.1
let levels[2] = 2.6
let levels[3] = 1.6
let first_slot = vector(4)
let second_slot = vector(4)
let second_slot[0] = 5
let second_slot[1] = 4
let second_slot[2] = 7
let second_slot[3] = 6
let readings = vector(24)
let index = 0
while index < 24
  let s = floor(index / 8) + 1
  let k = index - 8 * (s - 1)
  let at = first + period * s + 1.2e-6 + 0.5e-6 * k
  set atime = "$&at"
  let reading = 1e9
  meas tran reading find vdiff at=$atime
  if reading > 1e8
    echo "ERROR: no reading for segment $&s slot $&k"
    quit 1
  end
  let readings[index] = reading
  let index = index + 1
end

* WRITE AND READ TERMS, AGAINST THE CLEAN SEGMENT
* chain gain from the clean first readings of cell 0 (1.6 V) and cell 2 (2.6 V)
let chain_gain = (readings[2] - readings[0]) / 1.0
let worst = 0
let c = 0
while c < 4
  let a = first_slot[c]
  let b = second_slot[c]
  let third_a = readings[8 + a] - readings[a]
  let third_b = readings[8 + b] - readings[b]
  let fourth_a = readings[16 + a] - readings[a]
  let fourth_b = readings[16 + b] - readings[b]
  let write_term = sqrt(((third_a + third_b) / 2) ^ 2 + ((fourth_a + fourth_b) / 2) ^ 2) * 1e3
  let read_term = sqrt(((third_a - third_b) / 2) ^ 2 + ((fourth_a - fourth_b) / 2) ^ 2) * 1e3
  let error = write_term + read_term
  let level = levels[c]
  let write_in = write_term / chain_gain
  let read_in = read_term / chain_gain
  let error_in = error / chain_gain
  echo "cell $&c at $&level V: write term $&write_in mV, read term $&read_in mV, worst $&error_in mV input-referred"
  if error > worst
    let worst = error
  end
  let c = c + 1
end
let err_in_mv = worst / chain_gain
echo "chain_gain = $&chain_gain"
echo "err_out_mv = $&worst"
echo "err_in_mv = $&err_in_mv"
.endc
.end
