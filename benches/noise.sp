noise of the read path, input-referred, with kT/C of both halves
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include busload.sp
.include readpath.sp
.param track=0

* SUPPLIES AND HOST LOGIC
* Cell 0 is selected for reading; with track=1 it also tracks, which gives the chain's gain. The
* other three cells track, because a floating hold node has no operating point.
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREF vref 0 2.1
IBIAS vdda ibias 10u
VWE wel0 0 {track*vddd}
VSELECT select 0 {vddd}
VLOW low 0 0
VSOURCE source 0 2.1 ac 1
RSOURCE source vin 200
XPATH vin vref ibias wel0 vddd vddd vddd select low low low select low low low vddd voutp voutn vdda vddd 0 readpath

* HOLD LEVELS
* A floating hold node has no operating point, so 1 Tohm from 2.1 V sets its DC level. Its noise
* lies below 0.2 Hz, under the band integrated here, and kT/C is added separately.
VHOLD hold 0 2.1
RHOLDS hold xpath.xslice.xc0.hs 1e12
RHOLDR hold xpath.xslice.xc0.hr 1e12

.control
* CHAIN GAIN, CELL TRACKING
alterparam track=1
reset
ac dec 5 1k 10k
let gain = abs(v(voutp,voutn)[0])
meas ac chain_gain find gain at=1k

* OUTPUT NOISE, CELL HOLDING
alterparam track=0
reset
op
print v(xpath.xslice.xc0.hs) v(voutp,voutn)
noise v(voutp,voutn) vsource dec 20 1k 1g
setplot noise2
let vn_read = onoise_total / chain_gain

* kT/C OF BOTH HALVES, 1 pF EACH, AT THE CORNER'S TEMPERATURE
let ktc = sqrt(2 * 1.380649e-23 * (temper + 273.15) / 1e-12)
let vn_total = sqrt(vn_read^2 + ktc^2)
let vn_read_uv = vn_read * 1e6
let ktc_uv = ktc * 1e6
let vn_in_uv = vn_total * 1e6
echo "vn_read_uv = $&vn_read_uv"
echo "ktc_uv = $&ktc_uv"
echo "vn_in_uv = $&vn_in_uv"
.endc
.end
