* sampling bandwidth of a slice in track mode
.include busload.sp
.include readpath.sp

* SUPPLIES AND CONTROLS
* Cells 0 and 1 track together, as in writing; cells 2 and 3 hold and no cell is selected. The
* readout sits at the middle gain code.
VDDA vdda 0 {vdd}
VREF vref 0 2.1
IBIAS vdda ibias 10u
VON on 0 {vdd}
VOFF off 0 0

* INPUT
VSOURCE source 0 dc 2.1 ac 1
RSOURCE source vin 200

XPATH vin vref ibias on on off off off off on on off off off off off off off off on on on on off voutp voutn vdda 0 slicepath

* HOLDING CELLS
* Their hold nodes float, so no Newton step converges on its own and ngspice would fall back to a
* transient operating point. 10 Tohm from every node to ground defines them and draws under 0.4 pA.
.option rshunt=1e13

.control
save v(xpath.xslice.xc0_hs)
let fworst = 1e12
foreach level 1.6 2.1 2.6
  alter vsource dc=$level
  ac dec 40 1e5 1e10
  meas ac hs_ref find vdb(xpath.xslice.xc0_hs) at=1e5
  let hs_3db = hs_ref - 3
  meas ac hs_f3db when vdb(xpath.xslice.xc0_hs)=hs_3db fall=1
  echo "level $level f3db $&hs_f3db"
  if hs_f3db < fworst
    let fworst = hs_f3db
  end
end
let f3db_mhz = fworst / 1e6
echo "f3db_mhz = $&f3db_mhz"
.endc
.end
