* SF1 tracking of a full-scale 20 MHz sine at 40 MS/s
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include busload.sp
.include readpath.sp

* SUPPLIES AND BIAS
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VREF VREF 0 2.1
IBIAS VDDA IBIAS 10u

* INPUT
* The host's write edges fall on the zero crossings, where the slope is 63 V/us, rising and falling
* in turn; each cell samples one buffer and shifter delay later, and the fitted aperture delay
* takes that delay in.
VSOURCE SOURCE 0 dc 2.1 sin(2.1 0.5 20Meg)
RSOURCE SOURCE VIN 200

* HOST WRITE ENABLES AT 40 MS/s, 1.2 V LOGIC
* Sample k closes on cell k mod 4 at the host's edge at 50 ns + 25 ns k. Each enable is high for two
* write periods, so the host raises WEL[n+2] on the edge that drops WEL[n], as the sequencer does.
* Every enable is high from the start, so the operating point sets every hold node; WEL2 and WEL3
* fall at 20 ns, before their cells' first turn. Kit buffers and the macro's write-enable shifters
* make WE and WEB and the gap between the two cells.
VWEL0 WEL0 0 pwl(0 {vddd} 50n {vddd} 50.1n 0 100n 0 100.1n {vddd} 150n {vddd} 150.1n 0 200n 0
+ 200.1n {vddd} 250n {vddd} 250.1n 0)
VWEL1 WEL1 0 pwl(0 {vddd} 75n {vddd} 75.1n 0 125n 0 125.1n {vddd} 175n {vddd} 175.1n 0 225n 0
+ 225.1n {vddd})
VWEL2 WEL2 0 pwl(0 {vddd} 20n {vddd} 20.1n 0 50n 0 50.1n {vddd} 100n {vddd} 100.1n 0 150n 0
+ 150.1n {vddd} 200n {vddd} 200.1n 0 250n 0 250.1n {vddd})
VWEL3 WEL3 0 pwl(0 {vddd} 20n {vddd} 20.1n 0 75n 0 75.1n {vddd} 125n {vddd} 125.1n 0 175n 0
+ 175.1n {vddd} 225n {vddd} 225.1n 0)
XBUFWE0 BWE0 WEL0 VDDD 0 sg13g2_buf_1
XBUFWE1 BWE1 WEL1 VDDD 0 sg13g2_buf_1
XBUFWE2 BWE2 WEL2 VDDD 0 sg13g2_buf_1
XBUFWE3 BWE3 WEL3 VDDD 0 sg13g2_buf_1
XSHIFTWE0 BWE0 WE0 WEB0 VDDD VDDA 0 lvlshift delay=28u
XSHIFTWE1 BWE1 WE1 WEB1 VDDD VDDA 0 lvlshift delay=28u
XSHIFTWE2 BWE2 WE2 WEB2 VDDD VDDA 0 lvlshift delay=28u
XSHIFTWE3 BWE3 WE3 WEB3 VDDD VDDA 0 lvlshift delay=28u

* SLICE AND READOUT, NO CELL SELECTED, MIDDLE GAIN CODE
* The select and trim lines are static here, so they come from the rails as the static shifter
* outputs would; the buses carry the other cells' and the readout's load.
VOFF OFF 0 0
VON ON 0 {vdd}
XPATH VIN VREF IBIAS WE0 WE1 WE2 WE3 WEB0 WEB1 WEB2 WEB3 OFF OFF OFF OFF OFF OFF OFF OFF ON ON ON ON OFF VOUTP VOUTN VDDA 0 slicepath

.control
set num_threads=1
save v(we0) v(we1) v(we2) v(we3) v(web0) v(web1) v(web2) v(web3) v(xpath.xslice.xc0_hs) v(xpath.xslice.xc0_hr) v(xpath.xslice.xc0_xfs_s1) v(xpath.xslice.xc1_hs) v(xpath.xslice.xc1_hr) v(xpath.xslice.xc1_xfs_s1) v(xpath.xslice.xc2_hs) v(xpath.xslice.xc2_hr) v(xpath.xslice.xc2_xfs_s1) v(xpath.xslice.xc3_hs) v(xpath.xslice.xc3_hr) v(xpath.xslice.xc3_xfs_s1)
let vddv = @vdda[dc]
let lo = 0.1 * vddv
let hi = 0.9 * vddv
* A failed measure keeps its old value: every measure starts at this mark, and a figure is printed
* only if none is left at it.
let unset = 1e30
let missing = 0

* EQUILIBRIUM OF SF1 WITH THE BOOST ON
dc vsource 2.0 2.2 0.01
let equilibrium = unset
let below = unset
let above = unset
meas dc equilibrium find v(xpath.xslice.xc0_xfs_s1) at=2.1
meas dc below find v(xpath.xslice.xc0_xfs_s1) at=2.05
meas dc above find v(xpath.xslice.xc0_xfs_s1) at=2.15
if equilibrium = unset | below = unset | above = unset
  let missing = missing + 1
end
let slope = (above - below) / 0.1

* SAMPLING INSTANTS AND HELD VALUES
* Sample k is on cell k mod 4 from the host's edge at 50 ns + 25 ns k. Its gate starts to close at
* the first of WE falling through 90% of VDDA and WEB rising through 10%, the sampling instant,
* where SF1's source and the hold node are read; it is closed at the last of WE through 10% and WEB
* through 90%; the held value is read 40 ns after the host's edge, the cell still holding.
* Each run measures its own edges.
* Run 1 is the sine, runs 2 and 3 the slow captures at the two levels. A 0.5 ns maximum step:
* held_err_mv at tt 11.266 mV against 11.203, 11.263 and 11.283 mV at 0.1, 0.25 and 0.05 ns, a
* 0.08 mV spread that no step removes; at the other corners within 0.06 mV of 0.1 ns, for about
* 70% of its CPU.
foreach run 1 2 3
  if $run = 1
    tran 0.1n 270n 0 0.5n
  end
  if $run = 2
    echo slow captures at $risinglevel V and $fallinglevel V
    alter @vsource[sin] = [ $risinglevel 0 20Meg ]
    tran 0.1n 270n 0 0.5n
  end
  if $run = 3
    alter @vsource[sin] = [ $fallinglevel 0 20Meg ]
    tran 0.1n 270n 0 0.5n
  end
  foreach k 0 1 2 3 4 5 6 7
    let cellindex = $k - 4 * floor($k / 4)
    set c = "$&cellindex"
    let host = 50e-9 + 25e-9 * $k
    let heldat = host + 40e-9
    let westart$k = unset
    let webstart$k = unset
    let weend$k = unset
    let webend$k = unset
    meas tran westart$k when v(we$c)=$&hi fall=1 td=$&host
    meas tran webstart$k when v(web$c)=$&lo rise=1 td=$&host
    meas tran weend$k when v(we$c)=$&lo fall=1 td=$&host
    meas tran webend$k when v(web$c)=$&hi rise=1 td=$&host
    let instant$k = westart$k
    if webstart$k < westart$k
      let instant$k = webstart$k
    end
    let off$k = weend$k
    if webend$k > weend$k
      let off$k = webend$k
    end
    let source$k = unset
    let gate$k = unset
    let closed$k = unset
    let held$k = unset
    let at = instant$k
    meas tran source$k find v(xpath.xslice.xc{$c}_xfs_s1) at=$&at
    meas tran gate$k find v(xpath.xslice.xc{$c}_hs) at=$&at
    let at = off$k
    meas tran closed$k find v(xpath.xslice.xc{$c}_hs) at=$&at
    meas tran held$k find v(xpath.xslice.xc{$c}_hs) at=$&heldat
    let move$k = held$k - closed$k
    let delay$k = (instant$k - host) * 1e9
    let width$k = (off$k - instant$k) * 1e9
    if westart$k = unset | webstart$k = unset | weend$k = unset | webend$k = unset
      let missing = missing + 1
    end
    if source$k = unset | gate$k = unset | closed$k = unset | held$k = unset
      let missing = missing + 1
    end
    if instant$k > off$k | off$k > heldat
      let missing = missing + 1
    end
    let delay = delay$k
    let width = width$k
    echo "run $run sample $k: cell $c, gate closing $&delay ns after the host's edge, over $&width ns"
  end
  if $run = 1
    * Levels of the slow captures: the means of the rising and of the falling samples' hold nodes
    * at the sampling instant, so that no fast sample is read back off the end of their line.
    let rising = (gate0 + gate2 + gate4 + gate6) / 4
    let falling = (gate1 + gate3 + gate5 + gate7) / 4
    set risinglevel = "$&rising"
    set fallinglevel = "$&falling"
  end
end

* ERRORS
* Measures stay in the plots dc1, tran1 (the sine), tran2 and tran3 (the slow captures).
* The hold move is the hold node's move after the gate is off, less that of a slow capture at the
* same level: SF1's gate charge as its source settles, plus any boost kick that depends on the
* input's slope. SF1's lag is its source against the equilibrium at the sampling instant.
let sf1_err_mv = 0
let hold_move_mv = 0
foreach k 0 1 2 3 4 5 6 7
  let error = tran1.move$k - (tran2.move$k + (tran3.move$k - tran2.move$k) * (tran1.closed$k - tran2.closed$k) / (tran3.closed$k - tran2.closed$k))
  let lag = abs(tran1.source$k - dc1.equilibrium - dc1.slope * (tran1.gate$k - 2.1)) * 1e3
  let raw = abs(error) * 1e3
  echo "sample $k: source $&lag mV from equilibrium, held $&raw mV from the slow capture"
  if lag > sf1_err_mv
    let sf1_err_mv = lag
  end
  if raw > hold_move_mv
    let hold_move_mv = raw
  end
end

* HELD VALUE AFTER ONE APERTURE DELAY
* Each held value is read back through the slow captures' line as the input it stands for. The
* host's edges fall on zero crossings, rising (sign +1) and falling (-1) in turn, so a delay common
* to all samples, the buffer's and shifter's with the track phase's lag, moves them by sign times
* the slope; one delay fitted over all eight leaves the error that no timing absorbs.
let fast = vector(8)
let slowlow = vector(8)
let slowhigh = vector(8)
let edge = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let fast[$k] = tran1.held$k
  let slowlow[$k] = tran2.held$k
  let slowhigh[$k] = tran3.held$k
  let edge[$k] = tran1.delay$k
end
let equivalent = tran1.rising + (tran1.falling - tran1.rising) * (fast - slowlow) / (slowhigh - slowlow)
let sign = cos(pi * vector(8))
let slope = 0.5 * 2 * pi * 20e6
let deviation = equivalent - 2.1
let aperture = mean(sign * deviation) / slope
let residual = abs(deviation - sign * slope * aperture) * 1e3
let held_err_mv = vecmax(residual)
let aperture_ps = aperture * 1e12
let edge_mean_ps = mean(edge) * 1e3
let edge_spread_ps = (vecmax(edge) - vecmin(edge)) * 1e3
echo "gate closing after the host's edge: mean $&edge_mean_ps ps, spread $&edge_spread_ps ps over the eight samples"
if missing > 0
  echo "measures failed: $&missing; no figure"
else
  echo "aperture_ps = $&aperture_ps"
  echo "sf1_err_mv = $&sf1_err_mv"
  echo "hold_move_mv = $&hold_move_mv"
  echo "held_err_mv = $&held_err_mv"
end
.endc
.end
