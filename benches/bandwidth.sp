* sampling bandwidth of a slice in track mode
.include ../spice/slice.sp
.include busload.sp

* SUPPLIES AND BIAS
* Bias block stand-in: IBIAS into a diode of five mirror units
VDDA VDDA 0 {vdd}
VREF VREF 0 2.1
IBIAS VBP 0 10u
XBIAS1 VBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XBIAS2 VBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XBIAS3 VBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XBIAS4 VBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u
XBIAS5 VBP VBP VDDA VDDA sg13_hv_pmos w=2u l=4u

* READOUT STAND-IN
* 200 uA sources and 10 kohm rsil into a 1.9 V virtual ground until the readout lands
XSOURCES BUSS VBP VDDA VDDA sg13_hv_pmos w=200u l=4u ng=20
XSOURCER BUSR VBP VDDA VDDA sg13_hv_pmos w=200u l=4u ng=20
XINPUTS BUSS VGROUND 0 rsil w=1u l=1442u
XINPUTR BUSR VGROUND 0 rsil w=1u l=1442u
VGROUND VGROUND 0 1.9

* OTHER CELLS ON THE BUSES
XREPLICA VREF VBP VBNLOAD VDDA 0 replica
XLOAD BUSS BUSR VBNLOAD VDDA 0 busload

* INPUT
VSOURCE SOURCE 0 dc 2.1 ac 1
RSOURCE SOURCE VIN 200

* TRACK MODE
* Cells 0 and 1 track together, as in writing; cells 2 and 3 hold.
VWE VWE 0 {vdd}
VOFF VOFF 0 0
XDUT VIN VREF VWE VWE VOFF VOFF VOFF VOFF VDDA VDDA VSELECT VOFF VOFF VOFF VOFF VBP BUSS BUSR VDDA 0 slice
VSELECT VSELECT 0 0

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
