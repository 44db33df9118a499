* write kick: each cell written after holding the opposite extreme and after holding the same level
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include busload.sp
.include readpath.sp

* HOLDING CELLS
* Every cell holds at the operating point, its hold nodes floating; 10 Tohm from every node to
* ground defines them for the Newton steps and draws under 0.4 pA.
.option rshunt=1e13

* SUPPLIES AND BIAS
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VREF VREF 0 2.1
IBIAS VDDA IBIAS 10u

* INPUT
* 2.6 V, then 1.6 V from sample 9, then 2.6 V from sample 19. Each step falls 12 ns after the
* host's write edge, past the shifters' turn-off, so the sample before it is clean.
* Sample n is written on cell n mod 4, which held sample n-4, and while it tracks, the cell that
* opens beside it holds sample n-3. Samples 9 and 19 close 13 ns after a step and are not compared.
* Opposite extreme: 10, 11 and 12 (1.6 V) held 2.6 V before, as did the opening cell for 10 and 11;
* 20, 21 and 22 (2.6 V) held 1.6 V, as did the opening cell for 20 and 21. Same level: 14, 15 and
* 16 and 24, 25 and 26, where the cell and its opening neighbour held the level being written.
* Each pair is on one cell and is read with the input at the same level, so the input's
* feedthrough onto the holding cell stays out of the kick figure; it is printed on its own.
VSOURCE SOURCE 0 pwl(0 2.6 262n 2.6 263n 1.6 512n 1.6 513n 2.6)
RSOURCE SOURCE VIN 200

* HOST WRITE ENABLES AT 40 MS/s, 1.2 V LOGIC
* Sample n closes at 50 ns + 25 ns n on cell n mod 4; each enable is high for two write periods, so
* the host raises WEL[n+2] on the edge that drops WEL[n], as the sequencer does. Kit buffers and
* the macro's write-enable shifters make WE and WEB and the gap between the two cells.
VWEL0 WEL0 0 pwl(0 0 0.1n {vddd} 50n {vddd} 50.1n 0 100n 0 100.1n {vddd} 150n {vddd} 150.1n 0
+ 200n 0 200.1n {vddd} 250n {vddd} 250.1n 0 300n 0 300.1n {vddd} 350n {vddd} 350.1n 0 400n 0
+ 400.1n {vddd} 450n {vddd} 450.1n 0 500n 0 500.1n {vddd} 550n {vddd} 550.1n 0 600n 0
+ 600.1n {vddd} 650n {vddd} 650.1n 0 700n 0 700.1n {vddd} 750n {vddd} 750.1n 0)
VWEL1 WEL1 0 pwl(0 0 25n 0 25.1n {vddd} 75n {vddd} 75.1n 0 125n 0 125.1n {vddd} 175n {vddd}
+ 175.1n 0 225n 0 225.1n {vddd} 275n {vddd} 275.1n 0 325n 0 325.1n {vddd} 375n {vddd} 375.1n 0
+ 425n 0 425.1n {vddd} 475n {vddd} 475.1n 0 525n 0 525.1n {vddd} 575n {vddd} 575.1n 0 625n 0
+ 625.1n {vddd} 675n {vddd} 675.1n 0 725n 0 725.1n {vddd} 775n {vddd} 775.1n 0)
VWEL2 WEL2 0 pwl(0 0 50n 0 50.1n {vddd} 100n {vddd} 100.1n 0 150n 0 150.1n {vddd} 200n {vddd}
+ 200.1n 0 250n 0 250.1n {vddd} 300n {vddd} 300.1n 0 350n 0 350.1n {vddd} 400n {vddd} 400.1n 0
+ 450n 0 450.1n {vddd} 500n {vddd} 500.1n 0 550n 0 550.1n {vddd} 600n {vddd} 600.1n 0 650n 0
+ 650.1n {vddd} 700n {vddd} 700.1n 0 750n 0 750.1n {vddd} 800n {vddd} 800.1n 0)
VWEL3 WEL3 0 pwl(0 0 75n 0 75.1n {vddd} 125n {vddd} 125.1n 0 175n 0 175.1n {vddd} 225n {vddd}
+ 225.1n 0 275n 0 275.1n {vddd} 325n {vddd} 325.1n 0 375n 0 375.1n {vddd} 425n {vddd} 425.1n 0
+ 475n 0 475.1n {vddd} 525n {vddd} 525.1n 0 575n 0 575.1n {vddd} 625n {vddd} 625.1n 0 675n 0
+ 675.1n {vddd} 725n {vddd} 725.1n 0)
XBUFWE0 BWE0 WEL0 VDDD 0 sg13g2_buf_1
XBUFWE1 BWE1 WEL1 VDDD 0 sg13g2_buf_1
XBUFWE2 BWE2 WEL2 VDDD 0 sg13g2_buf_1
XBUFWE3 BWE3 WEL3 VDDD 0 sg13g2_buf_1
XSHIFTWE0 BWE0 WE0 WEB0 VDDD VDDA 0 lvlshift delay=28u
XSHIFTWE1 BWE1 WE1 WEB1 VDDD VDDA 0 lvlshift delay=28u
XSHIFTWE2 BWE2 WE2 WEB2 VDDD VDDA 0 lvlshift delay=28u
XSHIFTWE3 BWE3 WE3 WEB3 VDDD VDDA 0 lvlshift delay=28u

* SLICE AND READOUT
* No cell selected and the middle gain code. The select and trim lines are static here, so they
* come from the rails as the static shifter outputs would; the buses carry the other cells' and the
* readout's load.
VOFF OFF 0 0
VON ON 0 {vdd}
XPATH VIN VREF IBIAS WE0 WE1 WE2 WE3 WEB0 WEB1 WEB2 WEB3 OFF OFF OFF OFF OFF OFF OFF OFF ON ON ON ON OFF VOUTP VOUTN VDDA 0 slicepath

.tran 0.5n 795n
.control
set num_threads=1
save v(xpath.xslice.xc0_hs) v(xpath.xslice.xc0_hr) v(xpath.xslice.xc1_hs) v(xpath.xslice.xc1_hr) v(xpath.xslice.xc2_hs) v(xpath.xslice.xc2_hr) v(xpath.xslice.xc3_hs) v(xpath.xslice.xc3_hr)
run
rusage totiter traniter tranpoints trancuriters
let held0 = v(xpath.xslice.xc0_hs) - v(xpath.xslice.xc0_hr)
let held1 = v(xpath.xslice.xc1_hs) - v(xpath.xslice.xc1_hr)
let held2 = v(xpath.xslice.xc2_hs) - v(xpath.xslice.xc2_hr)
let held3 = v(xpath.xslice.xc3_hs) - v(xpath.xslice.xc3_hr)
* Each held value 40 ns after its host edge, the cell still holding.
let kick_mv = 0
meas tran opposite10 find held2 at=340n
meas tran same14 find held2 at=440n
let difference = abs(opposite10 - same14) * 1e3
echo "cell 2 sample 10 against 14: $&difference mV"
if difference > kick_mv
  let kick_mv = difference
end
meas tran opposite11 find held3 at=365n
meas tran same15 find held3 at=465n
let difference = abs(opposite11 - same15) * 1e3
echo "cell 3 sample 11 against 15: $&difference mV"
if difference > kick_mv
  let kick_mv = difference
end
meas tran opposite12 find held0 at=390n
meas tran same16 find held0 at=490n
let difference = abs(opposite12 - same16) * 1e3
echo "cell 0 sample 12 against 16: $&difference mV"
if difference > kick_mv
  let kick_mv = difference
end
meas tran opposite20 find held0 at=590n
meas tran same24 find held0 at=690n
let difference = abs(opposite20 - same24) * 1e3
echo "cell 0 sample 20 against 24: $&difference mV"
if difference > kick_mv
  let kick_mv = difference
end
meas tran opposite21 find held1 at=615n
meas tran same25 find held1 at=715n
let difference = abs(opposite21 - same25) * 1e3
echo "cell 1 sample 21 against 25: $&difference mV"
if difference > kick_mv
  let kick_mv = difference
end
meas tran opposite22 find held2 at=640n
meas tran same26 find held2 at=740n
let difference = abs(opposite22 - same26) * 1e3
echo "cell 2 sample 22 against 26: $&difference mV"
if difference > kick_mv
  let kick_mv = difference
end
echo "kick_mv = $&kick_mv"
* Input feedthrough, printed and not a row: cell 1 holds sample 17 (1.6 V) while the input steps
* back to 2.6 V at 512 ns; its held value 7 ns before the step against 11 ns after it, before the
* cell reopens for sample 21 (WEL1 rises at 525 ns).
meas tran held_before find held1 at=505n
meas tran held_after find held1 at=523n
let feedthrough_mv = abs(held_after - held_before) * 1e3
echo "feedthrough_mv = $&feedthrough_mv"
.endc
.end
