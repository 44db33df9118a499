loop: readout differential and common-mode loop gain at every trim code
.include ../spice/readout.sp

* SUPPLIES AND LOGIC LEVELS
VDDA VDDA 0 {vdd}
VREF VREF 0 2.1
* Trim lines, one source each; the control block sets each code with alter, so the circuit is
* built once. Each .ac solves its own operating point from the node sets below.
VG0 G0 0 0
VG0B G0B 0 {vdd}
VG1 G1 0 0
VG1B G1B 0 {vdd}
VG2 G2 0 0
VG2B G2B 0 {vdd}
VG3 G3 0 0
VG3B G3B 0 {vdd}

* ONE READOUT WITH ITS LOOP OPENED AT THE AMPLIFIER OUTPUTS
* The network and the amplifier are the two instances of the readout subcircuit, wired as there.
.subckt loopcopy AMPP AMPN LOADP LOADN G0 G1 G2 G3 G0B G1B G2B G3B VREF VDDA VSSA
IBIAS VDDA IBIAS 10u
XBIAS IBIAS VBP VBPR VBNR VDDA VSSA bias
XREPLICA VREF VBP VBN VDDA VSSA replica

* SELECTED FOLLOWERS AT THE TOP OF THE INPUT RANGE
* Their gates sit on sources (a held 2.6 V and VREF), so no hold node floats.
VHOLDS HOLDS VSSA 2.6
XFOLLOWS HOLDS VBN VSSA VDDA VDDA BUSS VDDA VSSA follower
XFOLLOWR VREF VBN VSSA VDDA VDDA BUSR VDDA VSSA follower

* BUS LOADS
* 63 deselected followers at about 100 fF each (.ac of one follower) and 0.4 pF of bus wire.
XBUSLOADS BUSS VSSA cparasitic c=6.7p
XBUSLOADR BUSR VSSA cparasitic c=6.7p

XNETWORK BUSS BUSR VIRTUALS VIRTUALR LOADP LOADN CMS VCMREF G0 G1 G2 G3 G0B G1B G2B G3B VREF VBPR VBNR VDDA VSSA readout_network
XAMPLIFIER VIRTUALS VIRTUALR AMPP AMPN CMS VCMREF VBNR VDDA VSSA ota

* SAR INPUT
XSARP LOADP VSSA cap_cmim w=51.6u l=51.6u                    ; 4.0 pF
XSARN LOADN VSSA cap_cmim w=51.6u l=51.6u

* NODE SETS
* They only seed Newton; the point is solved and every node released. From all-zero, Newton does
* not converge: the bias diode is driven by an ideal 10 uA into a device that is off, and every
* mirror, the OTA's stages and its common-mode loop start at zero current. The point has no second
* state: seeds with the outputs or the first-stage nodes at either rail reach the same one (tt).
* With the bias lines, the OTA's nodes and the outputs seeded near their place (VDDA-relative where
* they hang from VDDA), one copy at code 0 converges in 35 to 80 iterations at the five corners,
* against 360 to 650 by gmin stepping, which failed at ss.
.nodeset v(IBIAS)=0.8 v(VBP)={vdd-1.2} v(VBPR)={vdd-0.85} v(VBNR)=0.8 v(VBN)=0.9
.nodeset v(XREPLICA.CONTROL)=2.0 v(XREPLICA.SOURCE)=1.2 v(BUSS)=2.5 v(BUSR)=2.1
.nodeset v(XFOLLOWS.S1)=1.6 v(XFOLLOWR.S1)=1.2
.nodeset v(XAMPLIFIER.CONTROL)={vdd-0.95} v(XAMPLIFIER.MIRROR)={vdd-0.95} v(XAMPLIFIER.CMTAIL)=0.45
.nodeset v(XAMPLIFIER.FIRSTP)={vdd-0.85} v(XAMPLIFIER.FIRSTN)={vdd-0.85} v(XAMPLIFIER.TAIL)=1.0
.nodeset v(VIRTUALS)=2.0 v(VIRTUALR)=2.0 v(CMS)=1.5
.nodeset v(AMPP)=1.5 v(AMPN)=1.5 v(LOADP)=1.5 v(LOADN)=1.5
.ends loopcopy

* NODES HELD ONLY BY LEAKAGE
* At every code, some of the trim decoder's four-high nmos stacks have an on device between two off
* ones (decoder 9 at code 0: G0 and G3 low, G1B and G2B high), so the nodes between them see only
* the off devices' leakage: 1.6e-14 A at 10 mV at tt, 1.6e-17 A at ss, -40 C (one 2u/0.45u device,
* Vgs 0), too weak for Newton: with four copies gmin and source stepping failed at every code and
* ngspice fell back to a transient point; with 1 Tohm to ground gmin stepping converged at code 0
* but not at codes 1 to 3 (tt), and with the node sets above it still needed gmin stepping at four
* codes. 100 Gohm from every node to ground defines them (decoder 9's at 7 mV at tt, where leakage
* alone puts them near 50 mV) and draws at most 36 pA from a node at 3.6 V. Against the old
* transient point (tt, code 0) only those nodes moved; every other stays within 0.2 mV, Newton's
* tolerance at reltol 1e-4, and the margins within 0.0003 deg at every code and corner.
.option rshunt=1e11

* TIAN INJECTIONS
* Four copies: voltage and current injection, each differential and common mode.
XDMV AVDMP AVDMN BVDMP BVDMN G0 G1 G2 G3 G0B G1B G2B G3B VREF VDDA 0 loopcopy
VZDMVP BVDMP AVDMP dc 0 ac 1
VZDMVN BVDMN AVDMN dc 0 ac 1 180
XDMI AIDMP AIDMN BIDMP BIDMN G0 G1 G2 G3 G0B G1B G2B G3B VREF VDDA 0 loopcopy
VZDMIP BIDMP AIDMP dc 0
VZDMIN BIDMN AIDMN dc 0
IZDMIP 0 BIDMP dc 0 ac 1
IZDMIN 0 BIDMN dc 0 ac 1 180
XCMV AVCMP AVCMN BVCMP BVCMN G0 G1 G2 G3 G0B G1B G2B G3B VREF VDDA 0 loopcopy
VZCMVP BVCMP AVCMP dc 0 ac 1
VZCMVN BVCMN AVCMN dc 0 ac 1 0
XCMI AICMP AICMN BICMP BICMN G0 G1 G2 G3 G0B G1B G2B G3B VREF VDDA 0 loopcopy
VZCMIP BICMP AICMP dc 0
VZCMIN BICMN AICMN dc 0
IZCMIP 0 BICMP dc 0 ac 1
IZCMIN 0 BICMN dc 0 ac 1 0

.control
set num_threads=1
let vddv = @vg0b[dc]
set vddval = "$&vddv"
set worstdm = 1000
set worstcm = 1000
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bits = $code
  let b3 = floor(bits/8)
  let b2 = floor((bits - 8*b3)/4)
  let b1 = floor((bits - 8*b3 - 4*b2)/2)
  let b0 = bits - 8*b3 - 4*b2 - 2*b1
  let on0 = b0 * $vddval
  let off0 = (1 - b0) * $vddval
  let on1 = b1 * $vddval
  let off1 = (1 - b1) * $vddval
  let on2 = b2 * $vddval
  let off2 = (1 - b2) * $vddval
  let on3 = b3 * $vddval
  let off3 = (1 - b3) * $vddval
  alter vg0 dc = $&on0
  alter vg0b dc = $&off0
  alter vg1 dc = $&on1
  alter vg1b dc = $&off1
  alter vg2 dc = $&on2
  alter vg2b dc = $&off2
  alter vg3 dc = $&on3
  alter vg3b dc = $&off3
  ac dec 10 1k 1g

  * DOUBLE-INJECTION LOOP GAIN
  let tvdm = -v(avdmp)/v(bvdmp)
  let tidm = i(vzdmip)/(1 - i(vzdmip))
  let tdm = (tvdm*tidm - 1)/(tvdm + tidm + 2)
  let tvcm = -v(avcmp)/v(bvcmp)
  let ticm = i(vzcmip)/(1 - i(vzcmip))
  let tcm = (tvcm*ticm - 1)/(tvcm + ticm + 2)
  let magdm = db(tdm)
  let phasedm = 180 + 180/pi*cph(tdm)
  let magcm = db(tcm)
  let phasecm = 180 + 180/pi*cph(tcm)
  meas ac fdm when magdm=0
  meas ac pdm find phasedm when magdm=0
  meas ac fcm when magcm=0
  meas ac pcm find phasecm when magcm=0
  let gaindm = magdm[0]
  let fdmmhz = fdm/1e6
  let fcmmhz = fcm/1e6
  echo code $code: dm $&pdm deg at $&fdmmhz MHz, dc loop gain $&gaindm dB, cm $&pcm deg at $&fcmmhz MHz
  if pdm < $worstdm
    set worstdm = $&pdm
  end
  if pcm < $worstcm
    set worstcm = $&pcm
  end
  if $code = 15
    set fctop = $&fdmmhz
  end
end
echo "pm_dm_deg = $worstdm"
echo "pm_cm_deg = $worstcm"
echo "fc_dm_mhz = $fctop"
.endc
.end
