level shifter non-overlap
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* LOGIC INPUTS
* Channel a hands over to b at 20 ns and back at 70 ns; 100 ps source edges, shaped by the buffers.
VA ina 0 pwl(0 {vddd} 20n {vddd} 20.1n 0 70n 0 70.1n {vddd})
VB inb 0 pwl(0 0 20n 0 20.1n {vddd} 70n {vddd} 70.1n 0)
XBA a ina vddd 0 sg13g2_buf_1
XBB b inb vddd 0 sg13g2_buf_1

* WRITE ENABLE PAIR
XWA a wa wab vddd vdda 0 lvlshift delay=28u
XWB b wb wbb vddd vdda 0 lvlshift delay=28u
XCWA wa 0 cparasitic c=0.3p
XCWAB wab 0 cparasitic c=0.3p
XCWB wb 0 cparasitic c=0.3p
XCWBB wbb 0 cparasitic c=0.3p

* ROW SELECT PAIR
XSA a sa sab vddd vdda 0 lvlshift
XSB b sb sbb vddd vdda 0 lvlshift
XCSA sa 0 cparasitic c=0.6p
XCSB sb 0 cparasitic c=0.6p
XCSAB sab 0 cparasitic c=10f
XCSBB sbb 0 cparasitic c=10f

.control
set num_threads=1
save v(vdda) v(vddd) v(a) v(wa) v(wab) v(wb) v(wbb) v(sa) v(sb)
tran 10p 120n

* switch off (10 % of the swing for WE, 90 % for WEB) and on (the same levels)
let lo = 0.1*v(vdda)[0]
let hi = 0.9*v(vdda)[0]
meas tran wa_off when v(wa)=$&lo fall=1
meas tran wab_off when v(wab)=$&hi rise=1
meas tran wb_on when v(wb)=$&lo rise=1
meas tran wbb_on when v(wbb)=$&hi fall=1
meas tran wb_off when v(wb)=$&lo fall=1
meas tran wbb_off when v(wbb)=$&hi rise=1
meas tran wa_on when v(wa)=$&lo rise=1
meas tran wab_on when v(wab)=$&hi fall=1
let gap_ab = min(wb_on, wbb_on) - max(wa_off, wab_off)
let gap_ba = min(wa_on, wab_on) - max(wb_off, wbb_off)
let overlap = 1e9*min(gap_ab, gap_ba)
let overlap_max = 1e9*max(gap_ab, gap_ba)

meas tran sa_off when v(sa)=$&lo fall=1
meas tran sb_on when v(sb)=$&lo rise=1
meas tran sb_off when v(sb)=$&lo fall=1
meas tran sa_on when v(sa)=$&lo rise=1
let sel_gap = 1e9*min(sb_on - sa_off, sa_on - sb_off)

* delays from the shifter input at half VDDD
let mid = 0.5*v(vddd)[0]
meas tran a_fall when v(a)=$&mid fall=1
meas tran a_rise when v(a)=$&mid rise=1
let t_off = 1e9*(max(wa_off, wab_off) - a_fall)
let t_on = 1e9*(min(wa_on, wab_on) - a_rise)

* WE edges, 10 to 90 %
meas tran we_rise trig v(wa) val=$&lo rise=1 targ v(wa) val=$&hi rise=1
meas tran we_fall trig v(wb) val=$&hi fall=1 targ v(wb) val=$&lo fall=1
meas tran sel_rise trig v(sb) val=$&lo rise=1 targ v(sb) val=$&hi rise=1
let we_rise_ns = 1e9*we_rise
let we_fall_ns = 1e9*we_fall
let sel_rise_ns = 1e9*sel_rise

echo "overlap_ns = $&overlap"
echo "overlap_max_ns = $&overlap_max"
echo "sel_gap_ns = $&sel_gap"
echo "on_delay_ns = $&t_on"
echo "off_delay_ns = $&t_off"
echo "we_rise_ns = $&we_rise_ns"
echo "we_fall_ns = $&we_fall_ns"
echo "sel_rise_ns = $&sel_rise_ns"
.endc
.end
