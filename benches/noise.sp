noise of a sample, input-referred: the sampled kT/C of both halves plus the read path
.include busload.sp

* An estimate in two parts, added in power:
* - TRACK: cell 0 tracks as in writing. A .noise of the hold nodes' difference, integrated to
*   100 GHz (far past the track pole), is the noise that the gates' opening freezes on the two
*   1 pF caps: both halves' kT/C with the switches', SF1's gate and the 200 ohm source's share.
*   Frozen, it is read at the DC gain, so it is referred to the input by the track phase's gain
*   at 1 kHz.
* - READ: cell 0 is selected with WE low and WEB low: the nmos and the boost leg are off as while
*   reading, and the pmos alone keeps the hold node on the source, so it has an operating point.
*   The .noise of the output, integrated to 1 GHz, holds the followers, buses, readout and OTA;
*   it also passes the pmos's own kT/C through the readout's filter (about 8% of it), which the
*   track part counts again in full: the estimate is high by that share.
* The read part runs at gain codes 0, 8 and 15 (the codes the trim can pick lie between); the
* figure is the largest total.

* SUPPLIES AND STATIC CONTROLS
VDDA vdda 0 {vdd}
VREF vref 0 2.1
IBIAS vdda ibias 10u
VON on 0 {vdd}
VOFF off 0 0
VWE0 we0 0 0
VSOURCE source 0 2.1 ac 1
RSOURCE source vin 200
XSLICE vin vref we0 on on on off off off off on on off off off vbp buss busr vdda 0 slice
XLOADREPLICA vref vbp vbnload vdda 0 replica
XLOAD buss busr vbnload vdda 0 busload
XBIAS ibias vbp vbpr vbnr vdda 0 bias

* GAIN CODE, ONE SOURCE A TRIM LINE
VG0 g0 0 0
VG1 g1 0 0
VG2 g2 0 0
VG3 g3 0 {vdd}
VGB0 gb0 0 {vdd}
VGB1 gb1 0 {vdd}
VGB2 gb2 0 {vdd}
VGB3 gb3 0 0
XREADOUT buss busr voutp voutn g0 g1 g2 g3 gb0 gb1 gb2 gb3 vref vbpr vbnr vdda 0 readout
XSARP voutp 0 cap_cmim w=51.6u l=51.6u
XSARN voutn 0 cap_cmim w=51.6u l=51.6u

.control
set num_threads=1

* THE CORNER'S VDDA, FOR THE CONTROLS BELOW, READ FROM A TRIM SOURCE (each .noise finds its own
* operating point)
let vddv = @vgb0[dc]
set vddval = "$&vddv"

* TRACK PHASE, CELL 0 WRITING
alter vwe0 dc = $vddval
noise v(xslice.xc0_hs, xslice.xc0_hr) vsource dec 10 1k 100g
setplot noise1
let trackgain = sqrt(onoise_spectrum[0]^2 / inoise_spectrum[0]^2)
setplot noise2
let hold_in_uv = onoise_total / noise1.trackgain * 1e6
echo "hold_in_uv = $&hold_in_uv (track gain $&noise1.trackgain)"
set holdin = "$&hold_in_uv"

* READ PHASE AT THREE CODES
alter vwe0 dc = 0
let vn_in_uv = 0

* code 8
noise v(voutp,voutn) vsource dec 10 1k 1g
setplot noise3
let lowgain = sqrt(onoise_spectrum[0]^2 / inoise_spectrum[0]^2)
setplot noise4
let read_in_uv = onoise_total / noise3.lowgain * 1e6
let total = sqrt(read_in_uv^2 + $holdin^2)
echo "code 8: read $&read_in_uv uV, total $&total uV"
set total8 = "$&total"

* code 0
alter vg3 dc = 0
alter vgb3 dc = $vddval
noise v(voutp,voutn) vsource dec 10 1k 1g
setplot noise5
let lowgain = sqrt(onoise_spectrum[0]^2 / inoise_spectrum[0]^2)
setplot noise6
let read_in_uv = onoise_total / noise5.lowgain * 1e6
let total = sqrt(read_in_uv^2 + $holdin^2)
echo "code 0: read $&read_in_uv uV, total $&total uV"
set total0 = "$&total"

* code 15
alter vg0 dc = $vddval
alter vg1 dc = $vddval
alter vg2 dc = $vddval
alter vg3 dc = $vddval
alter vgb0 dc = 0
alter vgb1 dc = 0
alter vgb2 dc = 0
alter vgb3 dc = 0
noise v(voutp,voutn) vsource dec 10 1k 1g
setplot noise7
let lowgain = sqrt(onoise_spectrum[0]^2 / inoise_spectrum[0]^2)
setplot noise8
let read_in_uv = onoise_total / noise7.lowgain * 1e6
let total = sqrt(read_in_uv^2 + $holdin^2)
echo "code 15: read $&read_in_uv uV, total $&total uV"
set total15 = "$&total"

let vn_in_uv = $total8
if $total0 > vn_in_uv
  let vn_in_uv = $total0
end
if $total15 > vn_in_uv
  let vn_in_uv = $total15
end
echo "estimate: sampled kT/C at the DC gain plus the read path, largest of codes 0, 8 and 15"
echo "vn_in_uv = $&vn_in_uv"
.endc
.end
