* sampling bandwidth of the drawn slice in track mode, buses into the readout
.include ../spice/slice.sp
.include ../spice/cell.sp
.include ../spice/follower.sp
.include ../spice/replica.sp
.include ../spice/bias.sp
.include ../spice/readout.sp
.include ../spice/ota.sp
.include busload.sp

* The held cells' hold nodes float at DC: 1 Tohm on every node defines them, about 6e5 times below
* the admittance of 1 pF at the 100 kHz reference. At ss the operating point still converges only by
* ngspice's transient fallback; with itl1=1000 gminsteps=20, source stepping converged at 2.1 V and gave
* the fallback's figure to five digits (53.2246 MHz, first drawn layout, extracted).
.option rshunt=1e12

* SUPPLIES, REFERENCE AND BIAS
VDDA VDDA 0 {vdd}
VREF VREF 0 2.1
IBIAS VDDA IBIAS 10u
XBIAS IBIAS VBP VBPR VBNR VDDA 0 bias

* READOUT AT THE MIDDLE CODE
VHIGH HIGH 0 {vdd}
VLOW LOW 0 0
XREADOUT BUSS BUSR VOUTP VOUTN LOW LOW LOW HIGH HIGH HIGH HIGH LOW VREF VBPR VBNR VDDA 0 readout

* SAR INPUT
XSARP VOUTP 0 cap_cmim w=51.6u l=51.6u                        ; 4.0 pF
XSARN VOUTN 0 cap_cmim w=51.6u l=51.6u

* OTHER CELLS ON THE BUSES
* Their replicas' bias, as one replica from the same bias line
XREPLICA VREF VBP VBNLOAD VDDA 0 replica
XLOAD BUSS BUSR VBNLOAD VDDA 0 busload

* INPUT
VSOURCE SOURCE 0 dc 2.1 ac 1
RSOURCE SOURCE VIN 200

* TRACK MODE
* Cells 0 and 1 track together, as in writing; cells 2 and 3 hold; no cell is read.
XDUT VIN VREF HIGH HIGH LOW LOW LOW LOW HIGH HIGH LOW LOW LOW LOW LOW VBP BUSS BUSR VDDA 0 slice

.control
save v(xdut.xc0.hs)
let fworst = 1e12
foreach level 1.6 2.1 2.6
  alter vsource dc=$level
  ac dec 40 1e5 1e10
  meas ac hs_ref find vdb(xdut.xc0.hs) at=1e5
  let hs_3db = hs_ref - 3
  meas ac hs_f3db when vdb(xdut.xc0.hs)=hs_3db fall=1
  echo "level $level f3db $&hs_f3db"
  if hs_f3db < fworst
    let fworst = hs_f3db
  end
end
let f3db_mhz = fworst / 1e6
echo "f3db_mhz = $&f3db_mhz"
.endc
.end
