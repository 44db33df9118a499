replica_loop: loop gain and phase margin of the replica bias loop, the slice's 88 sink units on VBN

* THE LOOP
* In each slice's replica the sink's copy (XSINK, gate on VBN) pulls on CONTROL through SF1's copy
* against the 2 uA unit from VBP; CONTROL, compensated by its 1 pF, drives the level shifter
* (XSHIFT), whose source is VBN with the diode (XDIODE) and every sink unit of the slice's eight
* followers: each follower's sink and its ten boost units behind the WE switch, 88 units.
*
* BREAKING IT
* The loop has no pin of the slice on it (VBN and CONTROL lie inside the drawn slice) and the
* circuit is not changed for a bench, so the loop is opened by measurement: Blackman's impedance
* formula at VBN. A 1 A AC current into VBN gives its driving-point impedance with the loop closed
* (Zc), and again with CONTROL held at AC ground by 1 F (Zd: the loop's return killed at CONTROL;
* a capacitor, so the operating point is the same). Then
*     T = Zd/Zc - 1,
* the return ratio of the loop through CONTROL and VBN with every node loaded as in the macro (the
* expression is symmetric in the two nodes). The phase margin is 180 deg plus T's phase where
* |T| = 1. On a copy of the replica with the shifter's gate cut from CONTROL, Tian's double
* injection at the cut gave 59.75 deg at 0.984 MHz against this method's 59.64 deg at 0.978 MHz
* (fs, schematic cells, dev run).
*
* WHAT HANGS ON THE LOOP
* - VBN: the slice's own 88 units; the drawn slice is simulated extracted, with its wiring and its
*   junctions as drawn (--schematic: the kit's junction areas from w and ng).
* - VBP: the bias block's line, the array's 290 fF of VBP wire and the other fifteen slices'
*   replicas, whose own VBN carry no sink units here: they reach this loop only through their
*   units' gates on VBP. VBP is an AC ground to this loop: without the fifteen and the wire the
*   margin moved by 0.001 deg at fs (dev run).
* - The buses: the readout at the top code with the SAR's 4 pF per side, and the other 60 cells'
*   followers as 6.4 pF per bus, as in the startup bench; no cell is selected.
*
* STATES
* WE low: every cell holds; each follower's boost switch is off and its ten boost units sit in
* triode at zero drain voltage, their whole gate capacitance on VBN. WE0 high: cell 0 tracks and
* its two boost legs carry 20 uA each, in saturation. WEB is low in both, so each hold node sits on
* its source through its gate's pmos and has an operating point; the nmos and the boost switch
* follow WE alone, so VBN sees what it sees in the macro. The input sits at 1.6 V, which sets the
* sinks' drains; at 2.6 V the margin moved by under 0.005 deg at every corner (dev runs).

* SUPPLIES, REFERENCE AND STATIC LINES
VDDA vdda 0 {vdd}
VREF vref 0 2.1
IBIAS vdda ibias 10u
VOFF off 0 0
VWE0 we0 0 0
VSOURCE source 0 1.6
RSOURCE source vin 200

* THE SLICE, ITS VBP LINE AND THE OTHER REPLICAS ON IT
XSLICE vin vref we0 off off off off off off off off off off off off vbp buss busr vdda 0 slice
XBIAS ibias vbp vbpr vbnr vdda 0 bias
XWIREBIAS vbp 0 cparasitic c=290f
XOTHER1 vref vbp vbnother1 vdda 0 replica
XOTHER2 vref vbp vbnother2 vdda 0 replica
XOTHER3 vref vbp vbnother3 vdda 0 replica
XOTHER4 vref vbp vbnother4 vdda 0 replica
XOTHER5 vref vbp vbnother5 vdda 0 replica
XOTHER6 vref vbp vbnother6 vdda 0 replica
XOTHER7 vref vbp vbnother7 vdda 0 replica
XOTHER8 vref vbp vbnother8 vdda 0 replica
XOTHER9 vref vbp vbnother9 vdda 0 replica
XOTHER10 vref vbp vbnother10 vdda 0 replica
XOTHER11 vref vbp vbnother11 vdda 0 replica
XOTHER12 vref vbp vbnother12 vdda 0 replica
XOTHER13 vref vbp vbnother13 vdda 0 replica
XOTHER14 vref vbp vbnother14 vdda 0 replica
XOTHER15 vref vbp vbnother15 vdda 0 replica

* BUSES AND READOUT, TOP GAIN CODE (static trim lines sit at the rails)
XBUSLOADS buss 0 cparasitic c=6.4p
XBUSLOADR busr 0 cparasitic c=6.4p
XREADOUT buss busr voutp voutn vdda vdda vdda vdda 0 0 0 0 vref vbpr vbnr vdda 0 readout
XSARP voutp 0 cap_cmim w=51.6u l=51.6u                       ; 4.0 pF
XSARN voutn 0 cap_cmim w=51.6u l=51.6u

* MEASUREMENT
* CDEAD is 1 aF (nothing) for Zc and 1 F for Zd.
IINJ 0 xslice.vbn dc 0 ac 1
CDEAD xslice.xreplica.control 0 1e-18

.control
set num_threads=1
let vddv = @vdda[dc]
set vddval = "$&vddv"
set worst = 1000
foreach we 0 1
  let wev = $we * $vddval
  alter vwe0 dc = $&wev
  alter cdead c = 1e-18
  ac dec 20 10 1g
  let zc = v(xslice.vbn)
  set closed = $curplot
  alter cdead c = 1
  ac dec 20 10 1g
  let zd = v(xslice.vbn)
  let t = zd/{$closed}.zc - 1
  let tmag = db(t)
  let tph = 180/pi*cph(t)
  let t0 = tmag[0]
  let t3 = t0 - 3
  meas ac f1 when tmag=t3 fall=1
  meas ac fc when tmag=0 fall=1
  meas ac phc find tph when tmag=0 fall=1
  let pm = 180 + phc
  let f1khz = f1/1e3
  let fcmhz = fc/1e6
  let beyond = -90 - phc
  echo "WE0 $we: loop gain $&t0 dB, dominant pole $&f1khz kHz, crossover $&fcmhz MHz, $&beyond deg lost beyond the dominant pole, phase margin $&pm deg"
  if pm < $worst
    set worst = $&pm
    set worstfc = $&fcmhz
    set worstgain = $&t0
  end
end
echo "pm_deg = $worst"
echo "fc_mhz = $worstfc"
echo "gain_db = $worstgain"
.endc
.end
