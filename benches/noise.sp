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

* HOLD NODES
* Every cell's pmos gate is on (WEB low) in both phases, so each hold node tracks its source at DC
* through a real path: cell 0's signal half VIN, every other half VIN or VREF. The busload's
* followers hold their gates on a 2.1 V source.

* NODE SETS
* They only seed Newton; each .noise solves its own point with every node released. From all-zero
* Newton does not converge (the bias diode driven by an ideal 10 uA while off, the mirrors and the
* OTA at zero current), and gmin and source stepping failed at tt, ss and fs, where ngspice fell
* back to a transient point; that point left the load replica's VBN 23 mV low (tt, code 0, read
* phase), which read the noise 0.02% low. Seeded near the solved point (VDDA-relative where a node
* hangs from VDDA), Newton converges at once.
.nodeset v(ibias)=0.8 v(vbp)={vdd-1.2} v(vbpr)={vdd-0.85} v(vbnr)=0.8 v(vbnload)=0.9
.nodeset v(xloadreplica.control)=2.0 v(xloadreplica.source)=1.2 v(buss)=2.1 v(busr)=2.1
.nodeset v(xreadout.xamplifier.control)={vdd-0.95} v(xreadout.xamplifier.mirror)={vdd-0.95}
.nodeset v(xreadout.xamplifier.firstp)={vdd-0.85} v(xreadout.xamplifier.firstn)={vdd-0.85}
.nodeset v(xreadout.xamplifier.tail)=1.0 v(xreadout.xamplifier.cmtail)=0.45
.nodeset v(xreadout.virtuals)=2.0 v(xreadout.virtualr)=2.0 v(xreadout.cms)=1.5
.nodeset v(voutp)=1.5 v(voutn)=1.5

* NODES HELD ONLY BY LEAKAGE
* Nodes between two off nmos see only their leakage (1.6e-14 A at 10 mV at tt, 1.6e-17 A at ss,
* -40 C, one 2u/0.45u device at Vgs 0), which Newton cannot resolve: in the trim decoder's
* four-high stacks at every code, and between the busload's select devices. 100 Gohm from every
* node to ground defines them and draws at most 36 pA from a node at 3.6 V; ngspice adds it as a
* noiseless conductance, 1e-11 S beside the tracking gates' millisiemens: with the node sets alone
* the figures at tt are the same to 1 nV.
.option rshunt=1e11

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
