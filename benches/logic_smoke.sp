sequencer and level shifters in d_cosim
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* CLOCKS AND HOST INPUTS
* CLKR runs at 10 MHz so that a whole scan and END fit a short run; the sequencer and the select
* timing do not depend on its rate. TRIG and START high for four periods reset the sequencer.
VCLKW clkw_src 0 pulse(0 {vddd} 0 100p 100p 12.4n 25n)
VCLKR clkr_src 0 pulse(0 {vddd} 50n 100p 100p 49.9n 100n)
VTRIG trig_src 0 pwl(0 0 120n 0 120.1n {vddd} 520n {vddd} 520.1n 0 1.62u 0 1.6201u {vddd})
VSTART start_src 0 pwl(0 0 120n 0 120.1n {vddd} 520n {vddd} 520.1n 0 1.82u 0 1.8201u {vddd} 1.92u {vddd} 1.9201u 0)
XBCLKW clkw clkw_src vddd 0 sg13g2_buf_1
XBCLKR clkr clkr_src vddd 0 sg13g2_buf_1
XBTRIG trig trig_src vddd 0 sg13g2_buf_1
XBSTART start start_src vddd 0 sg13g2_buf_1

* SEQUENCER
.model logic_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=100p t_fall=100p)
.model sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/sequencer_cosim.vvp"] delay=200p)
ABRIDGEIN [clkw clkr trig start] [dclkw dclkr dtrig dstart] logic_in
ASEQUENCER [dclkw dclkr dtrig dstart]
+ [dwe15 dwe14 dwe13 dwe12 dwe11 dwe10 dwe9 dwe8 dwe7 dwe6 dwe5 dwe4
+ dwe3 dwe2 dwe1 dwe0 dcsel15 dcsel14 dcsel13 dcsel12 dcsel11 dcsel10 dcsel9 dcsel8
+ dcsel7 dcsel6 dcsel5 dcsel4 dcsel3 dcsel2 dcsel1 dcsel0 drsel3 drsel2 drsel1 drsel0
+ dend dptr3 dptr2 dptr1 dptr0] sequencer

* BRIDGED OUTPUTS AND BUFFERS
ABRIDGEWE0 [dwe0] [lwe0] logic_out
ABRIDGEWE1 [dwe1] [lwe1] logic_out
ABRIDGEWE2 [dwe2] [lwe2] logic_out
ABRIDGEWE3 [dwe3] [lwe3] logic_out
ABRIDGEWE4 [dwe4] [lwe4] logic_out
ABRIDGEWE5 [dwe5] [lwe5] logic_out
ABRIDGEWE6 [dwe6] [lwe6] logic_out
ABRIDGEWE7 [dwe7] [lwe7] logic_out
ABRIDGEWE8 [dwe8] [lwe8] logic_out
ABRIDGEWE9 [dwe9] [lwe9] logic_out
ABRIDGEWE10 [dwe10] [lwe10] logic_out
ABRIDGEWE11 [dwe11] [lwe11] logic_out
ABRIDGEWE12 [dwe12] [lwe12] logic_out
ABRIDGEWE13 [dwe13] [lwe13] logic_out
ABRIDGEWE14 [dwe14] [lwe14] logic_out
ABRIDGEWE15 [dwe15] [lwe15] logic_out
ABRIDGECSEL0 [dcsel0] [lcsel0] logic_out
ABRIDGECSEL1 [dcsel1] [lcsel1] logic_out
ABRIDGECSEL2 [dcsel2] [lcsel2] logic_out
ABRIDGECSEL3 [dcsel3] [lcsel3] logic_out
ABRIDGECSEL4 [dcsel4] [lcsel4] logic_out
ABRIDGECSEL5 [dcsel5] [lcsel5] logic_out
ABRIDGECSEL6 [dcsel6] [lcsel6] logic_out
ABRIDGECSEL7 [dcsel7] [lcsel7] logic_out
ABRIDGECSEL8 [dcsel8] [lcsel8] logic_out
ABRIDGECSEL9 [dcsel9] [lcsel9] logic_out
ABRIDGECSEL10 [dcsel10] [lcsel10] logic_out
ABRIDGECSEL11 [dcsel11] [lcsel11] logic_out
ABRIDGECSEL12 [dcsel12] [lcsel12] logic_out
ABRIDGECSEL13 [dcsel13] [lcsel13] logic_out
ABRIDGECSEL14 [dcsel14] [lcsel14] logic_out
ABRIDGECSEL15 [dcsel15] [lcsel15] logic_out
ABRIDGERSEL0 [drsel0] [lrsel0] logic_out
ABRIDGERSEL1 [drsel1] [lrsel1] logic_out
ABRIDGERSEL2 [drsel2] [lrsel2] logic_out
ABRIDGERSEL3 [drsel3] [lrsel3] logic_out
ABRIDGEEND [dend] [lend] logic_out
XBUFWE0 bwe0 lwe0 vddd 0 sg13g2_buf_1
XBUFWE1 bwe1 lwe1 vddd 0 sg13g2_buf_1
XBUFWE2 bwe2 lwe2 vddd 0 sg13g2_buf_1
XBUFWE3 bwe3 lwe3 vddd 0 sg13g2_buf_1
XBUFWE4 bwe4 lwe4 vddd 0 sg13g2_buf_1
XBUFWE5 bwe5 lwe5 vddd 0 sg13g2_buf_1
XBUFWE6 bwe6 lwe6 vddd 0 sg13g2_buf_1
XBUFWE7 bwe7 lwe7 vddd 0 sg13g2_buf_1
XBUFWE8 bwe8 lwe8 vddd 0 sg13g2_buf_1
XBUFWE9 bwe9 lwe9 vddd 0 sg13g2_buf_1
XBUFWE10 bwe10 lwe10 vddd 0 sg13g2_buf_1
XBUFWE11 bwe11 lwe11 vddd 0 sg13g2_buf_1
XBUFWE12 bwe12 lwe12 vddd 0 sg13g2_buf_1
XBUFWE13 bwe13 lwe13 vddd 0 sg13g2_buf_1
XBUFWE14 bwe14 lwe14 vddd 0 sg13g2_buf_1
XBUFWE15 bwe15 lwe15 vddd 0 sg13g2_buf_1
XBUFCSEL0 bcsel0 lcsel0 vddd 0 sg13g2_buf_1
XBUFCSEL1 bcsel1 lcsel1 vddd 0 sg13g2_buf_1
XBUFCSEL2 bcsel2 lcsel2 vddd 0 sg13g2_buf_1
XBUFCSEL3 bcsel3 lcsel3 vddd 0 sg13g2_buf_1
XBUFCSEL4 bcsel4 lcsel4 vddd 0 sg13g2_buf_1
XBUFCSEL5 bcsel5 lcsel5 vddd 0 sg13g2_buf_1
XBUFCSEL6 bcsel6 lcsel6 vddd 0 sg13g2_buf_1
XBUFCSEL7 bcsel7 lcsel7 vddd 0 sg13g2_buf_1
XBUFCSEL8 bcsel8 lcsel8 vddd 0 sg13g2_buf_1
XBUFCSEL9 bcsel9 lcsel9 vddd 0 sg13g2_buf_1
XBUFCSEL10 bcsel10 lcsel10 vddd 0 sg13g2_buf_1
XBUFCSEL11 bcsel11 lcsel11 vddd 0 sg13g2_buf_1
XBUFCSEL12 bcsel12 lcsel12 vddd 0 sg13g2_buf_1
XBUFCSEL13 bcsel13 lcsel13 vddd 0 sg13g2_buf_1
XBUFCSEL14 bcsel14 lcsel14 vddd 0 sg13g2_buf_1
XBUFCSEL15 bcsel15 lcsel15 vddd 0 sg13g2_buf_1
XBUFRSEL0 brsel0 lrsel0 vddd 0 sg13g2_buf_1
XBUFRSEL1 brsel1 lrsel1 vddd 0 sg13g2_buf_1
XBUFRSEL2 brsel2 lrsel2 vddd 0 sg13g2_buf_1
XBUFRSEL3 brsel3 lrsel3 vddd 0 sg13g2_buf_1
XBUFEND bend lend vddd 0 sg13g2_buf_1
XCEND bend 0 cparasitic c=20f

* LEVEL SHIFTERS AND LINE LOADS
* WE and WEB 0.3 pF each (8 gates, boost switches, wire), CSEL 0.2 pF, RSEL 0.6 pF.
XLWE0 bwe0 we0 web0 vddd vdda 0 lvlshift
XLWE1 bwe1 we1 web1 vddd vdda 0 lvlshift
XLWE2 bwe2 we2 web2 vddd vdda 0 lvlshift
XLWE3 bwe3 we3 web3 vddd vdda 0 lvlshift
XLWE4 bwe4 we4 web4 vddd vdda 0 lvlshift
XLWE5 bwe5 we5 web5 vddd vdda 0 lvlshift
XLWE6 bwe6 we6 web6 vddd vdda 0 lvlshift
XLWE7 bwe7 we7 web7 vddd vdda 0 lvlshift
XLWE8 bwe8 we8 web8 vddd vdda 0 lvlshift
XLWE9 bwe9 we9 web9 vddd vdda 0 lvlshift
XLWE10 bwe10 we10 web10 vddd vdda 0 lvlshift
XLWE11 bwe11 we11 web11 vddd vdda 0 lvlshift
XLWE12 bwe12 we12 web12 vddd vdda 0 lvlshift
XLWE13 bwe13 we13 web13 vddd vdda 0 lvlshift
XLWE14 bwe14 we14 web14 vddd vdda 0 lvlshift
XLWE15 bwe15 we15 web15 vddd vdda 0 lvlshift
XCWE0 we0 0 cparasitic c=0.3p
XCWEB0 web0 0 cparasitic c=0.3p
XCWE1 we1 0 cparasitic c=0.3p
XCWEB1 web1 0 cparasitic c=0.3p
XCWE2 we2 0 cparasitic c=0.3p
XCWEB2 web2 0 cparasitic c=0.3p
XCWE3 we3 0 cparasitic c=0.3p
XCWEB3 web3 0 cparasitic c=0.3p
XCWE4 we4 0 cparasitic c=0.3p
XCWEB4 web4 0 cparasitic c=0.3p
XCWE5 we5 0 cparasitic c=0.3p
XCWEB5 web5 0 cparasitic c=0.3p
XCWE6 we6 0 cparasitic c=0.3p
XCWEB6 web6 0 cparasitic c=0.3p
XCWE7 we7 0 cparasitic c=0.3p
XCWEB7 web7 0 cparasitic c=0.3p
XCWE8 we8 0 cparasitic c=0.3p
XCWEB8 web8 0 cparasitic c=0.3p
XCWE9 we9 0 cparasitic c=0.3p
XCWEB9 web9 0 cparasitic c=0.3p
XCWE10 we10 0 cparasitic c=0.3p
XCWEB10 web10 0 cparasitic c=0.3p
XCWE11 we11 0 cparasitic c=0.3p
XCWEB11 web11 0 cparasitic c=0.3p
XCWE12 we12 0 cparasitic c=0.3p
XCWEB12 web12 0 cparasitic c=0.3p
XCWE13 we13 0 cparasitic c=0.3p
XCWEB13 web13 0 cparasitic c=0.3p
XCWE14 we14 0 cparasitic c=0.3p
XCWEB14 web14 0 cparasitic c=0.3p
XCWE15 we15 0 cparasitic c=0.3p
XCWEB15 web15 0 cparasitic c=0.3p
XLCSEL0 bcsel0 csel0 cselb0 vddd vdda 0 lvlshift
XLCSEL1 bcsel1 csel1 cselb1 vddd vdda 0 lvlshift
XLCSEL2 bcsel2 csel2 cselb2 vddd vdda 0 lvlshift
XLCSEL3 bcsel3 csel3 cselb3 vddd vdda 0 lvlshift
XLCSEL4 bcsel4 csel4 cselb4 vddd vdda 0 lvlshift
XLCSEL5 bcsel5 csel5 cselb5 vddd vdda 0 lvlshift
XLCSEL6 bcsel6 csel6 cselb6 vddd vdda 0 lvlshift
XLCSEL7 bcsel7 csel7 cselb7 vddd vdda 0 lvlshift
XLCSEL8 bcsel8 csel8 cselb8 vddd vdda 0 lvlshift
XLCSEL9 bcsel9 csel9 cselb9 vddd vdda 0 lvlshift
XLCSEL10 bcsel10 csel10 cselb10 vddd vdda 0 lvlshift
XLCSEL11 bcsel11 csel11 cselb11 vddd vdda 0 lvlshift
XLCSEL12 bcsel12 csel12 cselb12 vddd vdda 0 lvlshift
XLCSEL13 bcsel13 csel13 cselb13 vddd vdda 0 lvlshift
XLCSEL14 bcsel14 csel14 cselb14 vddd vdda 0 lvlshift
XLCSEL15 bcsel15 csel15 cselb15 vddd vdda 0 lvlshift
XCCSEL0 csel0 0 cparasitic c=0.2p
XCCSELB0 cselb0 0 cparasitic c=10f
XCCSEL1 csel1 0 cparasitic c=0.2p
XCCSELB1 cselb1 0 cparasitic c=10f
XCCSEL2 csel2 0 cparasitic c=0.2p
XCCSELB2 cselb2 0 cparasitic c=10f
XCCSEL3 csel3 0 cparasitic c=0.2p
XCCSELB3 cselb3 0 cparasitic c=10f
XCCSEL4 csel4 0 cparasitic c=0.2p
XCCSELB4 cselb4 0 cparasitic c=10f
XCCSEL5 csel5 0 cparasitic c=0.2p
XCCSELB5 cselb5 0 cparasitic c=10f
XCCSEL6 csel6 0 cparasitic c=0.2p
XCCSELB6 cselb6 0 cparasitic c=10f
XCCSEL7 csel7 0 cparasitic c=0.2p
XCCSELB7 cselb7 0 cparasitic c=10f
XCCSEL8 csel8 0 cparasitic c=0.2p
XCCSELB8 cselb8 0 cparasitic c=10f
XCCSEL9 csel9 0 cparasitic c=0.2p
XCCSELB9 cselb9 0 cparasitic c=10f
XCCSEL10 csel10 0 cparasitic c=0.2p
XCCSELB10 cselb10 0 cparasitic c=10f
XCCSEL11 csel11 0 cparasitic c=0.2p
XCCSELB11 cselb11 0 cparasitic c=10f
XCCSEL12 csel12 0 cparasitic c=0.2p
XCCSELB12 cselb12 0 cparasitic c=10f
XCCSEL13 csel13 0 cparasitic c=0.2p
XCCSELB13 cselb13 0 cparasitic c=10f
XCCSEL14 csel14 0 cparasitic c=0.2p
XCCSELB14 cselb14 0 cparasitic c=10f
XCCSEL15 csel15 0 cparasitic c=0.2p
XCCSELB15 cselb15 0 cparasitic c=10f
XLRSEL0 brsel0 rsel0 rselb0 vddd vdda 0 lvlshift
XLRSEL1 brsel1 rsel1 rselb1 vddd vdda 0 lvlshift
XLRSEL2 brsel2 rsel2 rselb2 vddd vdda 0 lvlshift
XLRSEL3 brsel3 rsel3 rselb3 vddd vdda 0 lvlshift
XCRSEL0 rsel0 0 cparasitic c=0.6p
XCRSELB0 rselb0 0 cparasitic c=10f
XCRSEL1 rsel1 0 cparasitic c=0.6p
XCRSELB1 rselb1 0 cparasitic c=10f
XCRSEL2 rsel2 0 cparasitic c=0.6p
XCRSELB2 rselb2 0 cparasitic c=10f
XCRSEL3 rsel3 0 cparasitic c=0.6p
XCRSELB3 rselb3 0 cparasitic c=10f

.control
set num_threads=1
save v(vdda) v(vddd) v(bend)
save v(we0) v(we1) v(we2) v(we3) v(we4) v(we5) v(we6) v(we7) v(we8) v(we9) v(we10) v(we11) v(we12) v(we13) v(we14) v(we15)
save v(web0) v(web1) v(web2) v(web3) v(web4) v(web5) v(web6) v(web7) v(web8) v(web9) v(web10) v(web11) v(web12) v(web13) v(web14) v(web15)
save v(csel0) v(csel1) v(csel2) v(csel3) v(csel4) v(csel5) v(csel6) v(csel7) v(csel8) v(csel9) v(csel10) v(csel11) v(csel12) v(csel13) v(csel14) v(csel15)
save v(rsel0) v(rsel1) v(rsel2) v(rsel3)
tran 1n 9.2u

let lo = 0.1*v(vdda)[0]
let top = v(vdda)[0]

* WRITE ENABLE NON-OVERLAP
* Cells of one parity open one at a time, so a dip of their summed WE and inverted WEB below 10 %
* of VDDA is the non-overlap of a handover.
let write_even = v(we0) + top - v(web0) + v(we2) + top - v(web2) + v(we4) + top - v(web4) + v(we6) + top - v(web6) + v(we8) + top - v(web8) + v(we10) + top - v(web10) + v(we12) + top - v(web12) + v(we14) + top - v(web14)
let write_odd = v(we1) + top - v(web1) + v(we3) + top - v(web3) + v(we5) + top - v(web5) + v(we7) + top - v(web7) + v(we9) + top - v(web9) + v(we11) + top - v(web11) + v(we13) + top - v(web13) + v(we15) + top - v(web15)
let overlap = 1
let handover = 1
while handover <= 8
  let next = handover + 1
  meas tran off_even when write_even=$&lo fall=$&handover td=0.6u
  meas tran on_even when write_even=$&lo rise=$&next td=0.6u
  let overlap = min(overlap, on_even - off_even)
  meas tran off_odd when write_odd=$&lo fall=$&handover td=0.6u
  meas tran on_odd when write_odd=$&lo rise=$&next td=0.6u
  let overlap = min(overlap, on_odd - off_odd)
  let handover = handover + 1
end
let overlap_ns = 1e9*overlap

* SELECT GAPS
* Selects of one kind are never on together, so the dips of their sum are the gaps; a sum above
* 1.1 VDDA is an overlap.
let column = v(csel0) + v(csel1) + v(csel2) + v(csel3) + v(csel4) + v(csel5) + v(csel6) + v(csel7) + v(csel8) + v(csel9) + v(csel10) + v(csel11) + v(csel12) + v(csel13) + v(csel14) + v(csel15)
let row = v(rsel0) + v(rsel1) + v(rsel2) + v(rsel3)
meas tran column_max max column from=0.6u
meas tran row_max max row from=0.6u
let gap = 1
let slot = 1
while slot <= 63
  let next = slot + 1
  meas tran column_off when column=$&lo fall=$&slot td=0.6u
  meas tran column_on when column=$&lo rise=$&next td=0.6u
  let gap = min(gap, column_on - column_off)
  let slot = slot + 1
end
let channel = 1
while channel <= 3
  let next = channel + 1
  meas tran row_off when row=$&lo fall=$&channel td=0.6u
  meas tran row_on when row=$&lo rise=$&next td=0.6u
  let gap = min(gap, row_on - row_off)
  let channel = channel + 1
end
if column_max > 1.1*top
  let gap = -1
end
if row_max > 1.1*top
  let gap = -1
end
let sel_gap_ns = 1e9*gap

* END AFTER THE SCAN
meas tran end_high max v(bend) from=3u
let end_ok = end_high gt 0.5*v(vddd)[0]

echo "overlap_ns = $&overlap_ns"
echo "sel_gap_ns = $&sel_gap_ns"
echo "end_ok = $&end_ok"
.endc
.end
