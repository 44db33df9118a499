* sampling bandwidth of the drawn slice in track mode, buses into the readout
.include ../spice/slice.sp
.include ../spice/cell.sp
.include ../spice/follower.sp
.include ../spice/replica.sp
.include ../spice/bias.sp
.include ../spice/readout.sp
.include ../spice/ota.sp
.include busload.sp

* NODES HELD ONLY BY LEAKAGE
* The held cells' hold nodes float at DC, and the trim decoder's four-high nmos stacks have nodes
* between off devices that only leakage holds (as in the loop bench). 100 Gohm from every node to
* ground defines them, about 6e4 times below the admittance of 1 pF at the 100 kHz reference, and
* draws at most 36 pA from a node at 3.6 V. With 1 Tohm and no node sets the point at ss converged
* only by ngspice's transient fallback, which left the bus load's replica 49.5 mV from the slice's
* own at its control node (an unsettled loop); 100 Gohm alone needed source stepping, the node sets
* below alone gmin stepping.
.option rshunt=1e11

* NODE SETS
* They only seed Newton; the point is solved and every node released. Bias lines, the load
* replica, the buses, the OTA's nodes and the outputs near their place (VDDA-relative where they hang
* from VDDA): with them the three levels converge in 105 to 221 iterations at tt, ss and ff, and the
* two replicas agree within 0.05 mV. No node inside the slice is set.
.nodeset v(IBIAS)=0.9 v(VBP)={vdd-1.25} v(VBPR)={vdd-0.9} v(VBNR)=0.9 v(VBNLOAD)=0.95
.nodeset v(XREPLICA.CONTROL)={vdd-0.8} v(XREPLICA.SOURCE)=1.1
.nodeset v(BUSS)={vdd-0.02} v(BUSR)={vdd-0.02}
.nodeset v(XREADOUT.VIRTUALS)={vdd-0.45} v(XREADOUT.VIRTUALR)={vdd-0.45} v(XREADOUT.CMS)=1.5 v(XREADOUT.VCMREF)=1.5
.nodeset v(XREADOUT.XAMPLIFIER.CONTROL)={vdd-1.0} v(XREADOUT.XAMPLIFIER.MIRROR)={vdd-1.0} v(XREADOUT.XAMPLIFIER.CMTAIL)=0.4
.nodeset v(XREADOUT.XAMPLIFIER.FIRSTP)={vdd-0.9} v(XREADOUT.XAMPLIFIER.FIRSTN)={vdd-0.9} v(XREADOUT.XAMPLIFIER.TAIL)=1.35
.nodeset v(VOUTP)=1.5 v(VOUTN)=1.5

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
