noise of the read path, input-referred, with kT/C of both halves
.include busload.sp

* SUPPLIES AND STATIC CONTROLS
* Cell 0 is selected. Its gates have WE low and WEB low: the nmos and the boost leg are off as
* while reading, and the pmos alone keeps the hold node on the source, so it has an operating point.
* The pmos's noise on the 1 pF then integrates to kT/C, in both halves. The other cells track.
VDDA vdda 0 {vdd}
VREF vref 0 2.1
IBIAS vdda ibias 10u
VON on 0 {vdd}
VOFF off 0 0
VSOURCE source 0 2.1 ac 1
RSOURCE source vin 200
XSLICE vin vref off on on on off off off off on on off off off vbp buss busr vdda 0 slice
XLOADREPLICA vref vbp vbnload vdda 0 replica
XLOAD buss busr vbnload vdda 0 busload
XBIAS ibias vbp vbpr vbnr vdda 0 bias
XREADOUT buss busr voutp voutn off off off on on on on off vref vbpr vbnr vdda 0 readout
XSARP voutp 0 cap_cmim w=51.6u l=51.6u
XSARN voutn 0 cap_cmim w=51.6u l=51.6u

.control
op
noise v(voutp,voutn) vsource dec 20 1k 1g
* GAIN AT 1 KHZ, OUTPUT OVER INPUT-REFERRED SPECTRUM
setplot noise1
let lowgain = sqrt(onoise_spectrum[0]^2 / inoise_spectrum[0]^2)
* INTEGRATED 1 KHZ TO 1 GHZ
setplot noise2
let vn_in_uv = onoise_total / noise1.lowgain * 1e6
echo "vn_in_uv = $&vn_in_uv"
.endc
.end
