supply paths: the supply bench with VDDA split into nine groups, the ripple on one at a time
* benches/supply_paths.py runs this deck once a group (make supply-paths, outside CI). It puts ahead
* of the circuit the kit's models, the cells, the kit's standard cells, benches/busload.sp and its
* copies of the drawn slice, the bias block and the readout network with their VDDA pins split
* (slice_split, bias_split, readout_network_split, generated at each run from the cells' netlist),
* and sets the parameter group. The other blocks have one group each and keep their own VDDA pin.
.param ripple=50m
* segment period, 5 1/4 periods of the 1 MHz ripple, and the first segment's start
.param period=5.25u first=5u

* GROUPS
* 0 none, 1 cells: the other 60 cells on the buses and the drawn slice's wiring capacitance to VDDA
* (buses, hold nodes, lines), 2 SF1 drains of the slice's eight followers, 3 the wells of its eight
* gate pmos, 4 replica and bias: the slice's and the load's replicas, the bias block's array line
* (every pmos on VBP) and the IBIAS pin's source, 5 bus sources with their cascodes and gate lines
* (every pmos on VBPR or VBPC: the bias block's diode and its VBNR copy, the cascodes' bias diode),
* 6 OTA, 7 trim network: tap and dummy switches, the code decoder and the static trim lines, 8
* write-enable shifters, 9 select shifters, 10 all.
* A gate line and every pmos it drives share a group, so no single-group run rides a pmos's gate
* against its source.
.param group=10
.param on1={(group == 1 || group == 10) ? 1 : 0}
.param on2={(group == 2 || group == 10) ? 1 : 0}
.param on3={(group == 3 || group == 10) ? 1 : 0}
.param on4={(group == 4 || group == 10) ? 1 : 0}
.param on5={(group == 5 || group == 10) ? 1 : 0}
.param on6={(group == 6 || group == 10) ? 1 : 0}
.param on7={(group == 7 || group == 10) ? 1 : 0}
.param on8={(group == 8 || group == 10) ? 1 : 0}
.param on9={(group == 9 || group == 10) ? 1 : 0}

* SCHEDULE
* The supply bench's (benches/supply.sp) four segments of 5.25 us from 5 us: one that only writes,
* so that every cell has been written once, then the clean segment, then two with the ripple, from
* the third's start at zero phase, so the fourth falls 90 degrees later. Cells 0 to 3 are written
* at 1.6, 2.1, 2.6 and 1.6 V, 125 ns apart, and from the second segment on read in eight 500 ns
* slots, each cell twice, half a ripple period apart: cells 0, 1, 2, 3, 1, 0, 3, 2. Each cell's
* error splits into the term frozen at its write (the mean of its two readings) and the term at its
* reading (half their difference), each at two phases 90 degrees apart.

* SUPPLIES
* Each group's supply is VDDA less the sine when the run ripples that group, as the supply bench's
* line is, so the all-groups run repeats the supply bench.
VDDA vdda 0 pwl(0 0 0.5u {vdd})
BRIPPLE ripple 0 v = '-ripple * ((time > first + 2 * period) ? sin(6.283185e6 * (time - first - 2 * period)) : 0)'
ECELLS vddacells vdda ripple 0 {on1}
ESF1 vddasf1 vdda ripple 0 {on2}
EWELLS vddawells vdda ripple 0 {on3}
EBIAS vddabias vdda ripple 0 {on4}
EBUS vddabus vdda ripple 0 {on5}
EOTA vddaota vdda ripple 0 {on6}
ETRIM vddatrim vdda ripple 0 {on7}
EWRITE vddawrite vdda ripple 0 {on8}
ESELECT vddaselect vdda ripple 0 {on9}
VDDD vddd 0 pwl(0 0 0.5u {vddd})
VREF vref 0 pwl(0 0 0.5u 2.1)
IBIAS vddabias ibias 10u
XCPIN ibias 0 cparasitic c=200f
VSOURCE source steps pwl(0 0 0.5u 1.6)
VSTEPS steps 0 pwl(0 0 225n 0 235n 0.5 350n 0.5 360n 1.0 475n 1.0 485n 0 {period} 0 r=0 td={first})
RSOURCE source vin 200

* HOST LOGIC, 1.2 V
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
XSHIFTWE0 bwe0 we0 web0 vddd vddawrite 0 lvlshift delay=28u
XSHIFTWE1 bwe1 we1 web1 vddd vddawrite 0 lvlshift delay=28u
XSHIFTWE2 bwe2 we2 web2 vddd vddawrite 0 lvlshift delay=28u
XSHIFTWE3 bwe3 we3 web3 vddd vddawrite 0 lvlshift delay=28u
XSHIFTCSEL0 bcsel0 csel0 cselb0 vddd vddaselect 0 lvlshift
XSHIFTCSEL1 bcsel1 csel1 cselb1 vddd vddaselect 0 lvlshift
XSHIFTCSEL2 bcsel2 csel2 cselb2 vddd vddaselect 0 lvlshift
XSHIFTCSEL3 bcsel3 csel3 cselb3 vddd vddaselect 0 lvlshift
XSHIFTRSEL brsel rsel rselb vddd vddaselect 0 lvlshift

* SLICE AND READOUT AT THE MIDDLE GAIN CODE, AS benches/readpath.sp's slicepath
* line loads
XLINEWE0 we0 0 cparasitic c=0.2p
XLINEWE1 we1 0 cparasitic c=0.2p
XLINEWE2 we2 0 cparasitic c=0.2p
XLINEWE3 we3 0 cparasitic c=0.2p
XLINEWEB0 web0 0 cparasitic c=0.15p
XLINEWEB1 web1 0 cparasitic c=0.15p
XLINEWEB2 web2 0 cparasitic c=0.15p
XLINEWEB3 web3 0 cparasitic c=0.15p
XLINECSEL0 csel0 0 cparasitic c=0.1p
XLINECSEL1 csel1 0 cparasitic c=0.1p
XLINECSEL2 csel2 0 cparasitic c=0.1p
XLINECSEL3 csel3 0 cparasitic c=0.1p
XLINERSEL rsel 0 cparasitic c=0.4p
* slice, other cells, bias and readout
XSLICE vin vref we0 we1 we2 we3 web0 web1 web2 web3 rsel csel0 csel1 csel2 csel3 vbp buss busr vddacells vddasf1 vddawells vddabias 0 slice_split
XLOADREPLICA vref vbp vbnload vddabias 0 replica
XLOAD buss busr vbnload vddacells 0 busload
XBIAS ibias vbp vbpr vbnr vddabias vddabus 0 bias_split
* The trim lines are static at the middle code: G3 at VDDA, the rest at VSSA, as in the supply bench.
XNETWORK buss busr virtuals virtualr voutp voutn cms vcmref 0 0 0 vddatrim vddatrim vddatrim vddatrim 0 vref vbpr vbnr vddatrim vddabus 0 readout_network_split
XAMPLIFIER virtuals virtualr voutp voutn cms vcmref vbnr vddaota 0 ota
XSARP voutp 0 cap_cmim w=51.6u l=51.6u
XSARN voutn 0 cap_cmim w=51.6u l=51.6u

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
* into it; cell c is read in slots c and second_slot[c]
let first = 5e-6
let period = 5.25e-6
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
let chain_gain = (readings[2] - readings[0]) / 1.0
echo "chain_gain = $&chain_gain"

* WRITE AND READ TERMS AT THE OUTPUT, EACH IN THE THIRD AND FOURTH SEGMENTS
let c = 0
while c < 4
  let b = second_slot[c]
  let third_a = readings[8 + c] - readings[c]
  let third_b = readings[8 + b] - readings[b]
  let fourth_a = readings[16 + c] - readings[c]
  let fourth_b = readings[16 + b] - readings[b]
  let write_third = (third_a + third_b) / 2 * 1e3
  let write_fourth = (fourth_a + fourth_b) / 2 * 1e3
  let read_third = (third_a - third_b) / 2 * 1e3
  let read_fourth = (fourth_a - fourth_b) / 2 * 1e3
  echo "cell $&c terms_out_mv $&write_third $&write_fourth $&read_third $&read_fourth"
  let c = c + 1
end
.endc
.end
