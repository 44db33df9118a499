settle: readout error 400 ns after a full-scale cell-to-cell select, SAR kick included
.param g0=1 g1=1 g2=1 g3=1
.param holda=1.6 holdb=2.6 tsample=0.3u tfall=0.5u tsel=0.505u

* SUPPLIES, REFERENCES AND TRIM CODE
VDDA VDDA 0 {vdd}
VREF VREF 0 2.1
IBIAS VDDA IBIAS 10u
VG0 G0 0 {g0*vdd}
VG0B G0B 0 {(1-g0)*vdd}
VG1 G1 0 {g1*vdd}
VG1B G1B 0 {(1-g1)*vdd}
VG2 G2 0 {g2*vdd}
VG2B G2B 0 {(1-g2)*vdd}
VG3 G3 0 {g3*vdd}
VG3B G3B 0 {(1-g3)*vdd}

* BIAS
XBIAS IBIAS VBP VBPR VBNR VDDA 0 bias
XREPLICA VREF VBP VBN VDDA 0 replica

* TWO CELLS
* Hold nodes at bench levels: each is a source standing in for a held capacitor, so none floats.
* Each cell's signal and reference followers share its selects.
VHOLDA HOLDA 0 {holda}
VHOLDB HOLDB 0 {holdb}
VSELECTA SELECTA 0 pwl(0 {vdd} {tfall} {vdd} {tfall+1n} 0)
VSELECTB SELECTB 0 pwl(0 0 {tsel} 0 {tsel+1n} {vdd})
XFOLLOWAS HOLDA VBN 0 SELECTA SELECTA BUSS VDDA 0 follower
XFOLLOWAR VREF VBN 0 SELECTA SELECTA BUSR VDDA 0 follower
XFOLLOWBS HOLDB VBN 0 SELECTB SELECTB BUSS VDDA 0 follower
XFOLLOWBR VREF VBN 0 SELECTB SELECTB BUSR VDDA 0 follower

* BUS LOADS
* 62 deselected followers at about 100 fF each (.ac of one follower) and 0.4 pF of bus wire.
* The deselected followers as devices (busload) gave the same result at tt in 20 times the run time.
XBUSLOADS BUSS 0 cparasitic c=6.6p
XBUSLOADR BUSR 0 cparasitic c=6.6p

XREADOUT BUSS BUSR VOUTP VOUTN G0 G1 G2 G3 G0B G1B G2B G3B VREF VBPR VBNR VDDA 0 readout

* SAR INPUT
* It tracks cell A, holds that value from tsample, and reconnects at cell B's select edge.
VSARON SARON 0 pwl(0 {vdd} {tsample} {vdd} {tsample+1n} 0 {tsel} 0 {tsel+1n} {vdd})
VSAROFF SAROFF 0 pwl(0 0 {tsample} 0 {tsample+1n} {vdd} {tsel} {vdd} {tsel+1n} 0)
XSWITCHPN VOUTP SARON SARP 0 sg13_hv_nmos w=20u l=0.45u ng=2
XSWITCHPP VOUTP SAROFF SARP VDDA sg13_hv_pmos w=40u l=0.4u ng=4
XSWITCHNN VOUTN SARON SARN 0 sg13_hv_nmos w=20u l=0.45u ng=2
XSWITCHNP VOUTN SAROFF SARN VDDA sg13_hv_pmos w=40u l=0.4u ng=4
XSARP SARP 0 cap_cmim w=51.6u l=51.6u                        ; 4.0 pF
XSARN SARN 0 cap_cmim w=51.6u l=51.6u

* NODE SETS
* They only seed Newton at each case's first point, which is solved with every node released. From
* all-zero Newton does not converge (the bias diode driven by an ideal 10 uA while off, the mirrors
* and the OTA at zero current), and gmin and source stepping failed at ss and fs at code 0
* (case 3). Seeded near the solved point (VDDA-relative where a node hangs from VDDA), Newton
* converges at once.
.nodeset v(IBIAS)=0.8 v(VBP)={vdd-1.2} v(VBPR)={vdd-0.85} v(VBNR)=0.8 v(VBN)=0.9
.nodeset v(XREPLICA.CONTROL)=2.0 v(XREPLICA.SOURCE)=1.2
.nodeset v(BUSS)={holda-0.1} v(BUSR)=2.1 v(XFOLLOWAS.S1)={holda-1.0} v(XFOLLOWAR.S1)=1.2
.nodeset v(XREADOUT.XAMPLIFIER.CONTROL)={vdd-0.95} v(XREADOUT.XAMPLIFIER.MIRROR)={vdd-0.95}
.nodeset v(XREADOUT.XAMPLIFIER.FIRSTP)={vdd-0.85} v(XREADOUT.XAMPLIFIER.FIRSTN)={vdd-0.85}
.nodeset v(XREADOUT.XAMPLIFIER.TAIL)=1.0 v(XREADOUT.XAMPLIFIER.CMTAIL)=0.45
.nodeset v(XREADOUT.VIRTUALS)=2.0 v(XREADOUT.VIRTUALR)=2.0 v(XREADOUT.CMS)=1.5
.nodeset v(VOUTP)=1.5 v(VOUTN)=1.5 v(SARP)=1.5 v(SARN)=1.5

* NODES HELD ONLY BY LEAKAGE
* Nodes between two off nmos see only their leakage (1.6e-14 A at 10 mV at tt, 1.6e-17 A at ss,
* -40 C, one 2u/0.45u device at Vgs 0), which Newton cannot resolve: in the trim decoder's
* four-high stacks at every code, and between cell B's select devices before its select. 100 Gohm
* from every node to ground defines them and draws at most 36 pA from a node at 3.6 V. On a SAR
* capacitor holding from 0.3 to 0.505 us it moves the level before the select by under 1 uV, which
* enters the figure only through its 2 V denominator. The cases' errors moved by at most 1 uV at
* the output (3 to 2 uV, case 1 at tt), the transient's resolution: with the node sets alone the
* landed figures return exactly at tt, but ss and fs then need gmin stepping and twice the CPU.
.option rshunt=1e11

.control
save v(sarp) v(sarn) v(voutp) v(voutn) v(buss) v(busr) v(xreadout.virtuals) v(xreadout.virtualr)
set worst = 0
set worstidle = 0

* CASES: CODE BITS, HOLD A, HOLD B, IDLE OR NOT
foreach case 1 2 3 4
  if $case = 1
    set code = ( 1 1 1 1 )
    set levels = ( 1.6 2.6 )
    set idle = 0
  end
  if $case = 2
    set code = ( 1 1 1 1 )
    set levels = ( 2.6 1.6 )
    set idle = 0
  end
  if $case = 3
    set code = ( 0 0 0 0 )
    set levels = ( 1.6 2.6 )
    set idle = 0
  end
  if $case = 4
    set code = ( 1 1 1 1 )
    set levels = ( 2.6 1.6 )
    set idle = 1
  end
  alterparam g0 = $code[1]
  alterparam g1 = $code[2]
  alterparam g2 = $code[3]
  alterparam g3 = $code[4]
  alterparam holda = $levels[1]
  alterparam holdb = $levels[2]

  * An idle case leaves no cell selected for 5 us before cell B.
  if $idle = 1
    alterparam tsel = 5.505u
    reset
    tran 1n 8.005u 0 4n
    let difference = v(sarp) - v(sarn)
    meas tran before find difference at=0.499u
    meas tran sample find difference at=5.905u
    meas tran final find difference at=8.005u
  else
    alterparam tsel = 0.505u
    reset
    tran 1n 3.005u 0 4n
    let difference = v(sarp) - v(sarn)
    meas tran before find difference at=0.499u
    meas tran sample find difference at=0.905u
    meas tran final find difference at=3.005u
  end
  let error = 100*abs(sample - final)/abs(final - before)
  echo case $case: code $code, hold $levels, idle $idle: from $&before V to $&final V, $&error % of full scale at 400 ns
  if error > $worst
    set worst = $&error
  end
  if $idle = 1
    if error > $worstidle
      set worstidle = $&error
    end
  end
  destroy all
end
echo "err_pct_fs = $worst"
echo "err_idle_pct_fs = $worstidle"
.endc
.end
