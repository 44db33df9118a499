whole illstore writing and reading a pattern
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/illstore.sp
.include ../spice/array.sp
.include sequencer_logic.sp

* SUPPLIES
* The run starts from zero with the supplies ramping over 1 us: the whole macro's operating point
* does not converge, and a ramp is how it powers up anyway. Over 0.5 us, with the 20 ns maximum
* step, the run stopped at ss on 'timestep too small' at 0.35 us (node vref); over 1 us the first
* 1.3 us ran at all five corners (scratch runs of this landing).
VDDA vdda 0 pwl(0 0 1u {vdd})
VDDD vddd 0 pwl(0 0 1u {vddd})
VREF vref_src 0 pwl(0 0 1u 2.1)
RREF vref_src vref 50
IBIAS vdda ibias 10u

* STEP GUARD OF THE POWER-UP
* A 1 mV triangle with a corner every 5 ns over the first 2 us, loaded by 1 Mohm and tied to
* nothing else: each corner is a breakpoint, so the supplies' ramp and the level shifters' settling
* run at steps of at most 5 ns, and the rest of the run at the 20 ns maximum step.
VSTEP step 0 pwl(0n 0 5n 0.001 10n 0 15n 0.001 20n 0 25n 0.001 30n 0 35n 0.001 40n 0 45n 0.001
+ 50n 0 55n 0.001 60n 0 65n 0.001 70n 0 75n 0.001 80n 0 85n 0.001 90n 0 95n 0.001 100n 0 105n 0.001
+ 110n 0 115n 0.001 120n 0 125n 0.001 130n 0 135n 0.001 140n 0 145n 0.001 150n 0 155n 0.001
+ 160n 0 165n 0.001 170n 0 175n 0.001 180n 0 185n 0.001 190n 0 195n 0.001 200n 0 205n 0.001
+ 210n 0 215n 0.001 220n 0 225n 0.001 230n 0 235n 0.001 240n 0 245n 0.001 250n 0 255n 0.001
+ 260n 0 265n 0.001 270n 0 275n 0.001 280n 0 285n 0.001 290n 0 295n 0.001 300n 0 305n 0.001
+ 310n 0 315n 0.001 320n 0 325n 0.001 330n 0 335n 0.001 340n 0 345n 0.001 350n 0 355n 0.001
+ 360n 0 365n 0.001 370n 0 375n 0.001 380n 0 385n 0.001 390n 0 395n 0.001 400n 0 405n 0.001
+ 410n 0 415n 0.001 420n 0 425n 0.001 430n 0 435n 0.001 440n 0 445n 0.001 450n 0 455n 0.001
+ 460n 0 465n 0.001 470n 0 475n 0.001 480n 0 485n 0.001 490n 0 495n 0.001 500n 0 505n 0.001
+ 510n 0 515n 0.001 520n 0 525n 0.001 530n 0 535n 0.001 540n 0 545n 0.001 550n 0 555n 0.001
+ 560n 0 565n 0.001 570n 0 575n 0.001 580n 0 585n 0.001 590n 0 595n 0.001 600n 0 605n 0.001
+ 610n 0 615n 0.001 620n 0 625n 0.001 630n 0 635n 0.001 640n 0 645n 0.001 650n 0 655n 0.001
+ 660n 0 665n 0.001 670n 0 675n 0.001 680n 0 685n 0.001 690n 0 695n 0.001 700n 0 705n 0.001
+ 710n 0 715n 0.001 720n 0 725n 0.001 730n 0 735n 0.001 740n 0 745n 0.001 750n 0 755n 0.001
+ 760n 0 765n 0.001 770n 0 775n 0.001 780n 0 785n 0.001 790n 0 795n 0.001 800n 0 805n 0.001
+ 810n 0 815n 0.001 820n 0 825n 0.001 830n 0 835n 0.001 840n 0 845n 0.001 850n 0 855n 0.001
+ 860n 0 865n 0.001 870n 0 875n 0.001 880n 0 885n 0.001 890n 0 895n 0.001 900n 0 905n 0.001
+ 910n 0 915n 0.001 920n 0 925n 0.001 930n 0 935n 0.001 940n 0 945n 0.001 950n 0 955n 0.001
+ 960n 0 965n 0.001 970n 0 975n 0.001 980n 0 985n 0.001 990n 0 995n 0.001 1000n 0 1005n 0.001
+ 1010n 0 1015n 0.001 1020n 0 1025n 0.001 1030n 0 1035n 0.001 1040n 0 1045n 0.001 1050n 0 1055n 0.001
+ 1060n 0 1065n 0.001 1070n 0 1075n 0.001 1080n 0 1085n 0.001 1090n 0 1095n 0.001 1100n 0 1105n 0.001
+ 1110n 0 1115n 0.001 1120n 0 1125n 0.001 1130n 0 1135n 0.001 1140n 0 1145n 0.001 1150n 0 1155n 0.001
+ 1160n 0 1165n 0.001 1170n 0 1175n 0.001 1180n 0 1185n 0.001 1190n 0 1195n 0.001 1200n 0 1205n 0.001
+ 1210n 0 1215n 0.001 1220n 0 1225n 0.001 1230n 0 1235n 0.001 1240n 0 1245n 0.001 1250n 0 1255n 0.001
+ 1260n 0 1265n 0.001 1270n 0 1275n 0.001 1280n 0 1285n 0.001 1290n 0 1295n 0.001 1300n 0 1305n 0.001
+ 1310n 0 1315n 0.001 1320n 0 1325n 0.001 1330n 0 1335n 0.001 1340n 0 1345n 0.001 1350n 0 1355n 0.001
+ 1360n 0 1365n 0.001 1370n 0 1375n 0.001 1380n 0 1385n 0.001 1390n 0 1395n 0.001 1400n 0 1405n 0.001
+ 1410n 0 1415n 0.001 1420n 0 1425n 0.001 1430n 0 1435n 0.001 1440n 0 1445n 0.001 1450n 0 1455n 0.001
+ 1460n 0 1465n 0.001 1470n 0 1475n 0.001 1480n 0 1485n 0.001 1490n 0 1495n 0.001 1500n 0 1505n 0.001
+ 1510n 0 1515n 0.001 1520n 0 1525n 0.001 1530n 0 1535n 0.001 1540n 0 1545n 0.001 1550n 0 1555n 0.001
+ 1560n 0 1565n 0.001 1570n 0 1575n 0.001 1580n 0 1585n 0.001 1590n 0 1595n 0.001 1600n 0 1605n 0.001
+ 1610n 0 1615n 0.001 1620n 0 1625n 0.001 1630n 0 1635n 0.001 1640n 0 1645n 0.001 1650n 0 1655n 0.001
+ 1660n 0 1665n 0.001 1670n 0 1675n 0.001 1680n 0 1685n 0.001 1690n 0 1695n 0.001 1700n 0 1705n 0.001
+ 1710n 0 1715n 0.001 1720n 0 1725n 0.001 1730n 0 1735n 0.001 1740n 0 1745n 0.001 1750n 0 1755n 0.001
+ 1760n 0 1765n 0.001 1770n 0 1775n 0.001 1780n 0 1785n 0.001 1790n 0 1795n 0.001 1800n 0 1805n 0.001
+ 1810n 0 1815n 0.001 1820n 0 1825n 0.001 1830n 0 1835n 0.001 1840n 0 1845n 0.001 1850n 0 1855n 0.001
+ 1860n 0 1865n 0.001 1870n 0 1875n 0.001 1880n 0 1885n 0.001 1890n 0 1895n 0.001 1900n 0 1905n 0.001
+ 1910n 0 1915n 0.001 1920n 0 1925n 0.001 1930n 0 1935n 0.001 1940n 0 1945n 0.001 1950n 0 1955n 0.001
+ 1960n 0 1965n 0.001 1970n 0 1975n 0.001 1980n 0 1985n 0.001 1990n 0 1995n 0.001 2000n 0)
RSTEP step 0 1meg

* HOST CLOCKS AND CONTROL
* TRIG and START rise with the logic supply and stay high for two CLKR periods, which resets the
* sequencer at the fourth CLKR edge (2.11 us); END is high until 2.61 us. CLKR edges fall midway
* between CLKW edges.
* CLKW runs for 30 periods from 2.5 us, long enough to carry the reset into the write side, make
* the 18 writes (2.675 to 3.1 us) and let the write side raise stopped (3.175 us). Each CLKW period
* costs the whole macro about 120 timepoints, and nothing that the scan, END or the judge needs is
* clocked by it afterwards; the logic bench runs both clocks free.
* TRIG rises three writes after the reset, so it waits for the full write counter (3.10 us). This
* single macro needs no more: the 1 us hold-off after END is the host's rule for a cascade (R15),
* which the logic bench covers. START is one CLKR period long, after the freeze; the scan runs
* from 5.11 us, END rises at 37.11 us.
VCLKW clkw 0 pulse(0 {vddd} 2.5u 200p 200p 12.3n 25n 30)
VCLKR clkr 0 pulse(0 {vddd} 612.5n 1n 1n 249n 500n)
VTRIG trig 0 pwl(0 0 0.5u {vddd} 1.3125u {vddd} 1.3135u 0 2.7125u 0 2.7135u {vddd} 2.8125u {vddd} 2.8135u 0)
VSTART start 0 pwl(0 0 0.5u {vddd} 1.3125u {vddd} 1.3135u 0 3.3125u 0 3.3135u {vddd} 3.8125u {vddd} 3.8135u 0)
XHOST clkw clkr trig start wel0 wel1 wel2 wel3 wel4 wel5 wel6 wel7 wel8 wel9 wel10 wel11 wel12 wel13 wel14 wel15 csell0 csell1 csell2 csell3 csell4 csell5 csell6 csell7 csell8 csell9 csell10 csell11 csell12 csell13 csell14 csell15 rsell0 rsell1 rsell2 rsell3 endl ptrl0 ptrl1 ptrl2 ptrl3 vddd 0 sequencer_logic

* PATTERN SOURCES, 200 OHMS EACH
* While the cells are written (2.6 to 3.2 us), channel 0 alternates full scale, 1 is a 20 MHz
* full-scale sine, 2 a square wave of 14 write periods' half-period and 3 a staircase of 16 steps.
* Steps fall midway between write edges. The record holds the writes of 2.775 to 3.15 us.
* After the freeze each input is a 125 kHz full-scale sine from 3.4 us, one period over a channel's
* 16 slots, so held cells still see their input move through the off gates. A smooth input keeps
* the scan's timepoints to the select edges: in the landed deck 43% of them followed 2 ns input
* edges every 25 ns.
VIN0 src0 slow0 pulse(1.6 2.6 2611.5n 2n 2n 23n 50n 12)
VIN1 src1 stop1 sin(2.1 0.5 20meg 2.6u 0 45)
* cancels the 20 MHz sine from one of its rising zero crossings on
VSTOP1 stop1 slow1 sin(0 -0.5 20meg 3193.75n 0 0)
VIN2 src2 slow2 pwl(0 1.6 2361.5n 1.6 2363.5n 2.6 2711.5n 2.6 2713.5n 1.6 3061.5n 1.6 3063.5n 2.6)
VIN3 src3 slow3 pwl(0 2.0000 2611.5n 2.0000 2613.5n 2.0667 2636.5n 2.0667 2638.5n 2.1333 2661.5n 2.1333 2663.5n 2.2000 2686.5n 2.2000 2688.5n 2.2667 2711.5n 2.2667 2713.5n 2.3333 2736.5n 2.3333 2738.5n 2.4000 2761.5n 2.4000 2763.5n 2.4667 2786.5n 2.4667 2788.5n 2.5333 2811.5n 2.5333 2813.5n 2.6000 2836.5n 2.6000 2838.5n 1.6000 2861.5n 1.6000 2863.5n 1.6667 2886.5n 1.6667 2888.5n 1.7333 2911.5n 1.7333 2913.5n 1.8000 2936.5n 1.8000 2938.5n 1.8667 2961.5n 1.8667 2963.5n 1.9333 2986.5n 1.9333 2988.5n 2.0000 3011.5n 2.0000 3013.5n 2.0667 3036.5n 2.0667 3038.5n 2.1333 3061.5n 2.1333 3063.5n 2.2000 3086.5n 2.2000 3088.5n 2.2667 3111.5n 2.2667 3113.5n 2.3333 3136.5n 2.3333 3138.5n 2.4000)
* each starts from zero with the phase that keeps its input within 1.6 to 2.6 V
VSLOW0 slow0 0 sin(0.5 0.5 125k 3.4u 0 -90)
VSLOW1 slow1 0 sin(0 0.5 125k 3.4u 0 0)
VSLOW2 slow2 0 sin(-0.5 -0.5 125k 3.4u 0 -90)
VSLOW3 slow3 0 sin(-0.3 0.5 125k 3.4u 0 36.87)
RIN0 src0 vin0 200
RIN1 src1 vin1 200
RIN2 src2 vin2 200
RIN3 src3 vin3 200

* MACRO
XMACRO vin0 vin1 vin2 vin3 vref ibias wel0 wel1 wel2 wel3 wel4 wel5 wel6 wel7 wel8 wel9 wel10 wel11 wel12 wel13 wel14 wel15 csell0 csell1 csell2 csell3 csell4 csell5 csell6 csell7 csell8 csell9 csell10 csell11 csell12 csell13 csell14 csell15 rsell0 rsell1 rsell2 rsell3 0 0 0 vddd voutp voutn vdda vddd 0 illstore

* SAR INPUT, 4 PF EACH SIDE
XSARP voutp 0 cap_cmim w=51.6u l=51.6u
XSARN voutn 0 cap_cmim w=51.6u l=51.6u

* A 1% check of each cell needs no more than reltol 1e-3, which halves the timepoints.
.option klu reltol=1e-3

.control
save v(voutp) v(voutn) v(endl) v(ptrl0) v(ptrl1) v(ptrl2) v(ptrl3) v(vdda) v(vddd)
save v(src0) v(src1) v(src2) v(src3)
save v(xmacro.we0) v(xmacro.csel0) v(xmacro.rsel0)
save v(xmacro.we1) v(xmacro.csel1) v(xmacro.rsel1)
save v(xmacro.we2) v(xmacro.csel2) v(xmacro.rsel2)
save v(xmacro.we3) v(xmacro.csel3) v(xmacro.rsel3)
save v(xmacro.we4) v(xmacro.csel4)
save v(xmacro.we5) v(xmacro.csel5)
save v(xmacro.we6) v(xmacro.csel6)
save v(xmacro.we7) v(xmacro.csel7)
save v(xmacro.we8) v(xmacro.csel8)
save v(xmacro.we9) v(xmacro.csel9)
save v(xmacro.we10) v(xmacro.csel10)
save v(xmacro.we11) v(xmacro.csel11)
save v(xmacro.we12) v(xmacro.csel12)
save v(xmacro.we13) v(xmacro.csel13)
save v(xmacro.we14) v(xmacro.csel14)
save v(xmacro.we15) v(xmacro.csel15)
save v(xmacro.xarray.xs0_0.xc0_hs) v(xmacro.xarray.xs0_0.xc0_hr)
save v(xmacro.xarray.xs0_0.xc1_hs) v(xmacro.xarray.xs0_0.xc1_hr)
save v(xmacro.xarray.xs0_0.xc2_hs) v(xmacro.xarray.xs0_0.xc2_hr)
save v(xmacro.xarray.xs0_0.xc3_hs) v(xmacro.xarray.xs0_0.xc3_hr)
save v(xmacro.xarray.xs0_1.xc0_hs) v(xmacro.xarray.xs0_1.xc0_hr)
save v(xmacro.xarray.xs0_1.xc1_hs) v(xmacro.xarray.xs0_1.xc1_hr)
save v(xmacro.xarray.xs0_1.xc2_hs) v(xmacro.xarray.xs0_1.xc2_hr)
save v(xmacro.xarray.xs0_1.xc3_hs) v(xmacro.xarray.xs0_1.xc3_hr)
save v(xmacro.xarray.xs0_2.xc0_hs) v(xmacro.xarray.xs0_2.xc0_hr)
save v(xmacro.xarray.xs0_2.xc1_hs) v(xmacro.xarray.xs0_2.xc1_hr)
save v(xmacro.xarray.xs0_2.xc2_hs) v(xmacro.xarray.xs0_2.xc2_hr)
save v(xmacro.xarray.xs0_2.xc3_hs) v(xmacro.xarray.xs0_2.xc3_hr)
save v(xmacro.xarray.xs0_3.xc0_hs) v(xmacro.xarray.xs0_3.xc0_hr)
save v(xmacro.xarray.xs0_3.xc1_hs) v(xmacro.xarray.xs0_3.xc1_hr)
save v(xmacro.xarray.xs0_3.xc2_hs) v(xmacro.xarray.xs0_3.xc2_hr)
save v(xmacro.xarray.xs0_3.xc3_hs) v(xmacro.xarray.xs0_3.xc3_hr)
save v(xmacro.xarray.xs1_0.xc0_hs) v(xmacro.xarray.xs1_0.xc0_hr)
save v(xmacro.xarray.xs1_0.xc1_hs) v(xmacro.xarray.xs1_0.xc1_hr)
save v(xmacro.xarray.xs1_0.xc2_hs) v(xmacro.xarray.xs1_0.xc2_hr)
save v(xmacro.xarray.xs1_0.xc3_hs) v(xmacro.xarray.xs1_0.xc3_hr)
save v(xmacro.xarray.xs1_1.xc0_hs) v(xmacro.xarray.xs1_1.xc0_hr)
save v(xmacro.xarray.xs1_1.xc1_hs) v(xmacro.xarray.xs1_1.xc1_hr)
save v(xmacro.xarray.xs1_1.xc2_hs) v(xmacro.xarray.xs1_1.xc2_hr)
save v(xmacro.xarray.xs1_1.xc3_hs) v(xmacro.xarray.xs1_1.xc3_hr)
save v(xmacro.xarray.xs1_2.xc0_hs) v(xmacro.xarray.xs1_2.xc0_hr)
save v(xmacro.xarray.xs1_2.xc1_hs) v(xmacro.xarray.xs1_2.xc1_hr)
save v(xmacro.xarray.xs1_2.xc2_hs) v(xmacro.xarray.xs1_2.xc2_hr)
save v(xmacro.xarray.xs1_2.xc3_hs) v(xmacro.xarray.xs1_2.xc3_hr)
save v(xmacro.xarray.xs1_3.xc0_hs) v(xmacro.xarray.xs1_3.xc0_hr)
save v(xmacro.xarray.xs1_3.xc1_hs) v(xmacro.xarray.xs1_3.xc1_hr)
save v(xmacro.xarray.xs1_3.xc2_hs) v(xmacro.xarray.xs1_3.xc2_hr)
save v(xmacro.xarray.xs1_3.xc3_hs) v(xmacro.xarray.xs1_3.xc3_hr)
save v(xmacro.xarray.xs2_0.xc0_hs) v(xmacro.xarray.xs2_0.xc0_hr)
save v(xmacro.xarray.xs2_0.xc1_hs) v(xmacro.xarray.xs2_0.xc1_hr)
save v(xmacro.xarray.xs2_0.xc2_hs) v(xmacro.xarray.xs2_0.xc2_hr)
save v(xmacro.xarray.xs2_0.xc3_hs) v(xmacro.xarray.xs2_0.xc3_hr)
save v(xmacro.xarray.xs2_1.xc0_hs) v(xmacro.xarray.xs2_1.xc0_hr)
save v(xmacro.xarray.xs2_1.xc1_hs) v(xmacro.xarray.xs2_1.xc1_hr)
save v(xmacro.xarray.xs2_1.xc2_hs) v(xmacro.xarray.xs2_1.xc2_hr)
save v(xmacro.xarray.xs2_1.xc3_hs) v(xmacro.xarray.xs2_1.xc3_hr)
save v(xmacro.xarray.xs2_2.xc0_hs) v(xmacro.xarray.xs2_2.xc0_hr)
save v(xmacro.xarray.xs2_2.xc1_hs) v(xmacro.xarray.xs2_2.xc1_hr)
save v(xmacro.xarray.xs2_2.xc2_hs) v(xmacro.xarray.xs2_2.xc2_hr)
save v(xmacro.xarray.xs2_2.xc3_hs) v(xmacro.xarray.xs2_2.xc3_hr)
save v(xmacro.xarray.xs2_3.xc0_hs) v(xmacro.xarray.xs2_3.xc0_hr)
save v(xmacro.xarray.xs2_3.xc1_hs) v(xmacro.xarray.xs2_3.xc1_hr)
save v(xmacro.xarray.xs2_3.xc2_hs) v(xmacro.xarray.xs2_3.xc2_hr)
save v(xmacro.xarray.xs2_3.xc3_hs) v(xmacro.xarray.xs2_3.xc3_hr)
save v(xmacro.xarray.xs3_0.xc0_hs) v(xmacro.xarray.xs3_0.xc0_hr)
save v(xmacro.xarray.xs3_0.xc1_hs) v(xmacro.xarray.xs3_0.xc1_hr)
save v(xmacro.xarray.xs3_0.xc2_hs) v(xmacro.xarray.xs3_0.xc2_hr)
save v(xmacro.xarray.xs3_0.xc3_hs) v(xmacro.xarray.xs3_0.xc3_hr)
save v(xmacro.xarray.xs3_1.xc0_hs) v(xmacro.xarray.xs3_1.xc0_hr)
save v(xmacro.xarray.xs3_1.xc1_hs) v(xmacro.xarray.xs3_1.xc1_hr)
save v(xmacro.xarray.xs3_1.xc2_hs) v(xmacro.xarray.xs3_1.xc2_hr)
save v(xmacro.xarray.xs3_1.xc3_hs) v(xmacro.xarray.xs3_1.xc3_hr)
save v(xmacro.xarray.xs3_2.xc0_hs) v(xmacro.xarray.xs3_2.xc0_hr)
save v(xmacro.xarray.xs3_2.xc1_hs) v(xmacro.xarray.xs3_2.xc1_hr)
save v(xmacro.xarray.xs3_2.xc2_hs) v(xmacro.xarray.xs3_2.xc2_hr)
save v(xmacro.xarray.xs3_2.xc3_hs) v(xmacro.xarray.xs3_2.xc3_hr)
save v(xmacro.xarray.xs3_3.xc0_hs) v(xmacro.xarray.xs3_3.xc0_hr)
save v(xmacro.xarray.xs3_3.xc1_hs) v(xmacro.xarray.xs3_3.xc1_hr)
save v(xmacro.xarray.xs3_3.xc2_hs) v(xmacro.xarray.xs3_3.xc2_hr)
save v(xmacro.xarray.xs3_3.xc3_hs) v(xmacro.xarray.xs3_3.xc3_hr)
* The maximum step is 20 ns, and 5 ns over the first 2 us (STEP GUARD): with 20 ns throughout, and
* with 10 ns, the run stopped at tt on 'timestep too small' (node vref, 0.517 us) where the logic
* supply passes about 0.6 V and the level shifters settle. The held cells and the settled output need
* no smaller step than 20 ns. The guard stays a PWL: as one PULSE with a count (corners every 5 ns,
* 200 periods) the same run stopped at 0.517 us at tt (doc/failures.md).
*
* TRUNCATION TOLERANCE BY PHASE
* The XSPICE bridges set trtol to 1 for the whole run (ngspice's default is 7). The writes (2.5 to
* 3.3 us, CLKW running) run at trtol 7, set at a stop (tt: 109,369 iterations for the whole run
* against the landed deck's 121,537; the writes took 12,370); the power-up, the freeze and the scan
* keep trtol 1. With trtol 7 from the start the run stopped at 0.518 us at tt; with trtol 7 into the scan
* it stopped at a slot's first edge at tt (25.6 us) and ff (5.12 us), and with trtol 7 up to 5.11 us
* or 3.3 us and stops at 5.11 us it stopped at ss at 5.12 us ('timestep too small', node vref;
* doc/failures.md). This deck ran at all five corners, 0 wrong (CI run of this landing).
* With trtol 3 for the whole run, against the landed deck (2 ns, trtol 1) on a shortened run at tt,
* cells sampled 13 ns after a full-scale rising step held up to 1.6 mV higher and the others within
* 0.7 mV (the judge's bound is 10 mV).
stop when time > 2.5u
tran 1n 37.3u 0 20n uic
echo phase_end 2.5u
rusage time traniter tranpoints rejected
set xtrtol=7
delete all
stop when time > 3.3u
resume
echo phase_end 3.3u
rusage time traniter tranpoints rejected
set xtrtol=1
delete all
resume
echo phase_end 37.3u
rusage time traniter tranpoints rejected
meas tran vdda_v avg v(vdda) from=2u to=2.5u
meas tran vddd_v avg v(vddd) from=2u to=2.5u
let half = vdda_v / 2

* JUDGED FROM 2.7 US
* END, high while the reset lasts, falls at 2.61 us.
echo judged from 2.7e-6

* SAMPLING INSTANTS
* The last fall of each write enable is its cell's sampling instant in the frozen record.
meas tran sampled0 when v(xmacro.we0)=$&half fall=last
meas tran sampled1 when v(xmacro.we1)=$&half fall=last
meas tran sampled2 when v(xmacro.we2)=$&half fall=last
meas tran sampled3 when v(xmacro.we3)=$&half fall=last
meas tran sampled4 when v(xmacro.we4)=$&half fall=last
meas tran sampled5 when v(xmacro.we5)=$&half fall=last
meas tran sampled6 when v(xmacro.we6)=$&half fall=last
meas tran sampled7 when v(xmacro.we7)=$&half fall=last
meas tran sampled8 when v(xmacro.we8)=$&half fall=last
meas tran sampled9 when v(xmacro.we9)=$&half fall=last
meas tran sampled10 when v(xmacro.we10)=$&half fall=last
meas tran sampled11 when v(xmacro.we11)=$&half fall=last
meas tran sampled12 when v(xmacro.we12)=$&half fall=last
meas tran sampled13 when v(xmacro.we13)=$&half fall=last
meas tran sampled14 when v(xmacro.we14)=$&half fall=last
meas tran sampled15 when v(xmacro.we15)=$&half fall=last

* HOLD VOLTAGES BEFORE THE SCAN, AND THE SOURCES WHEN SAMPLED
let held = v(xmacro.xarray.xs0_0.xc0_hs) - v(xmacro.xarray.xs0_0.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled0
echo cell 0 0 $&hold $&source
let held = v(xmacro.xarray.xs0_0.xc1_hs) - v(xmacro.xarray.xs0_0.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled1
echo cell 0 1 $&hold $&source
let held = v(xmacro.xarray.xs0_0.xc2_hs) - v(xmacro.xarray.xs0_0.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled2
echo cell 0 2 $&hold $&source
let held = v(xmacro.xarray.xs0_0.xc3_hs) - v(xmacro.xarray.xs0_0.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled3
echo cell 0 3 $&hold $&source
let held = v(xmacro.xarray.xs0_1.xc0_hs) - v(xmacro.xarray.xs0_1.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled4
echo cell 0 4 $&hold $&source
let held = v(xmacro.xarray.xs0_1.xc1_hs) - v(xmacro.xarray.xs0_1.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled5
echo cell 0 5 $&hold $&source
let held = v(xmacro.xarray.xs0_1.xc2_hs) - v(xmacro.xarray.xs0_1.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled6
echo cell 0 6 $&hold $&source
let held = v(xmacro.xarray.xs0_1.xc3_hs) - v(xmacro.xarray.xs0_1.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled7
echo cell 0 7 $&hold $&source
let held = v(xmacro.xarray.xs0_2.xc0_hs) - v(xmacro.xarray.xs0_2.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled8
echo cell 0 8 $&hold $&source
let held = v(xmacro.xarray.xs0_2.xc1_hs) - v(xmacro.xarray.xs0_2.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled9
echo cell 0 9 $&hold $&source
let held = v(xmacro.xarray.xs0_2.xc2_hs) - v(xmacro.xarray.xs0_2.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled10
echo cell 0 10 $&hold $&source
let held = v(xmacro.xarray.xs0_2.xc3_hs) - v(xmacro.xarray.xs0_2.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled11
echo cell 0 11 $&hold $&source
let held = v(xmacro.xarray.xs0_3.xc0_hs) - v(xmacro.xarray.xs0_3.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled12
echo cell 0 12 $&hold $&source
let held = v(xmacro.xarray.xs0_3.xc1_hs) - v(xmacro.xarray.xs0_3.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled13
echo cell 0 13 $&hold $&source
let held = v(xmacro.xarray.xs0_3.xc2_hs) - v(xmacro.xarray.xs0_3.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled14
echo cell 0 14 $&hold $&source
let held = v(xmacro.xarray.xs0_3.xc3_hs) - v(xmacro.xarray.xs0_3.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src0) at=$&sampled15
echo cell 0 15 $&hold $&source
let held = v(xmacro.xarray.xs1_0.xc0_hs) - v(xmacro.xarray.xs1_0.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled0
echo cell 1 0 $&hold $&source
let held = v(xmacro.xarray.xs1_0.xc1_hs) - v(xmacro.xarray.xs1_0.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled1
echo cell 1 1 $&hold $&source
let held = v(xmacro.xarray.xs1_0.xc2_hs) - v(xmacro.xarray.xs1_0.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled2
echo cell 1 2 $&hold $&source
let held = v(xmacro.xarray.xs1_0.xc3_hs) - v(xmacro.xarray.xs1_0.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled3
echo cell 1 3 $&hold $&source
let held = v(xmacro.xarray.xs1_1.xc0_hs) - v(xmacro.xarray.xs1_1.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled4
echo cell 1 4 $&hold $&source
let held = v(xmacro.xarray.xs1_1.xc1_hs) - v(xmacro.xarray.xs1_1.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled5
echo cell 1 5 $&hold $&source
let held = v(xmacro.xarray.xs1_1.xc2_hs) - v(xmacro.xarray.xs1_1.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled6
echo cell 1 6 $&hold $&source
let held = v(xmacro.xarray.xs1_1.xc3_hs) - v(xmacro.xarray.xs1_1.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled7
echo cell 1 7 $&hold $&source
let held = v(xmacro.xarray.xs1_2.xc0_hs) - v(xmacro.xarray.xs1_2.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled8
echo cell 1 8 $&hold $&source
let held = v(xmacro.xarray.xs1_2.xc1_hs) - v(xmacro.xarray.xs1_2.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled9
echo cell 1 9 $&hold $&source
let held = v(xmacro.xarray.xs1_2.xc2_hs) - v(xmacro.xarray.xs1_2.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled10
echo cell 1 10 $&hold $&source
let held = v(xmacro.xarray.xs1_2.xc3_hs) - v(xmacro.xarray.xs1_2.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled11
echo cell 1 11 $&hold $&source
let held = v(xmacro.xarray.xs1_3.xc0_hs) - v(xmacro.xarray.xs1_3.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled12
echo cell 1 12 $&hold $&source
let held = v(xmacro.xarray.xs1_3.xc1_hs) - v(xmacro.xarray.xs1_3.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled13
echo cell 1 13 $&hold $&source
let held = v(xmacro.xarray.xs1_3.xc2_hs) - v(xmacro.xarray.xs1_3.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled14
echo cell 1 14 $&hold $&source
let held = v(xmacro.xarray.xs1_3.xc3_hs) - v(xmacro.xarray.xs1_3.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src1) at=$&sampled15
echo cell 1 15 $&hold $&source
let held = v(xmacro.xarray.xs2_0.xc0_hs) - v(xmacro.xarray.xs2_0.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled0
echo cell 2 0 $&hold $&source
let held = v(xmacro.xarray.xs2_0.xc1_hs) - v(xmacro.xarray.xs2_0.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled1
echo cell 2 1 $&hold $&source
let held = v(xmacro.xarray.xs2_0.xc2_hs) - v(xmacro.xarray.xs2_0.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled2
echo cell 2 2 $&hold $&source
let held = v(xmacro.xarray.xs2_0.xc3_hs) - v(xmacro.xarray.xs2_0.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled3
echo cell 2 3 $&hold $&source
let held = v(xmacro.xarray.xs2_1.xc0_hs) - v(xmacro.xarray.xs2_1.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled4
echo cell 2 4 $&hold $&source
let held = v(xmacro.xarray.xs2_1.xc1_hs) - v(xmacro.xarray.xs2_1.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled5
echo cell 2 5 $&hold $&source
let held = v(xmacro.xarray.xs2_1.xc2_hs) - v(xmacro.xarray.xs2_1.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled6
echo cell 2 6 $&hold $&source
let held = v(xmacro.xarray.xs2_1.xc3_hs) - v(xmacro.xarray.xs2_1.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled7
echo cell 2 7 $&hold $&source
let held = v(xmacro.xarray.xs2_2.xc0_hs) - v(xmacro.xarray.xs2_2.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled8
echo cell 2 8 $&hold $&source
let held = v(xmacro.xarray.xs2_2.xc1_hs) - v(xmacro.xarray.xs2_2.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled9
echo cell 2 9 $&hold $&source
let held = v(xmacro.xarray.xs2_2.xc2_hs) - v(xmacro.xarray.xs2_2.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled10
echo cell 2 10 $&hold $&source
let held = v(xmacro.xarray.xs2_2.xc3_hs) - v(xmacro.xarray.xs2_2.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled11
echo cell 2 11 $&hold $&source
let held = v(xmacro.xarray.xs2_3.xc0_hs) - v(xmacro.xarray.xs2_3.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled12
echo cell 2 12 $&hold $&source
let held = v(xmacro.xarray.xs2_3.xc1_hs) - v(xmacro.xarray.xs2_3.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled13
echo cell 2 13 $&hold $&source
let held = v(xmacro.xarray.xs2_3.xc2_hs) - v(xmacro.xarray.xs2_3.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled14
echo cell 2 14 $&hold $&source
let held = v(xmacro.xarray.xs2_3.xc3_hs) - v(xmacro.xarray.xs2_3.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src2) at=$&sampled15
echo cell 2 15 $&hold $&source
let held = v(xmacro.xarray.xs3_0.xc0_hs) - v(xmacro.xarray.xs3_0.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled0
echo cell 3 0 $&hold $&source
let held = v(xmacro.xarray.xs3_0.xc1_hs) - v(xmacro.xarray.xs3_0.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled1
echo cell 3 1 $&hold $&source
let held = v(xmacro.xarray.xs3_0.xc2_hs) - v(xmacro.xarray.xs3_0.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled2
echo cell 3 2 $&hold $&source
let held = v(xmacro.xarray.xs3_0.xc3_hs) - v(xmacro.xarray.xs3_0.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled3
echo cell 3 3 $&hold $&source
let held = v(xmacro.xarray.xs3_1.xc0_hs) - v(xmacro.xarray.xs3_1.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled4
echo cell 3 4 $&hold $&source
let held = v(xmacro.xarray.xs3_1.xc1_hs) - v(xmacro.xarray.xs3_1.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled5
echo cell 3 5 $&hold $&source
let held = v(xmacro.xarray.xs3_1.xc2_hs) - v(xmacro.xarray.xs3_1.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled6
echo cell 3 6 $&hold $&source
let held = v(xmacro.xarray.xs3_1.xc3_hs) - v(xmacro.xarray.xs3_1.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled7
echo cell 3 7 $&hold $&source
let held = v(xmacro.xarray.xs3_2.xc0_hs) - v(xmacro.xarray.xs3_2.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled8
echo cell 3 8 $&hold $&source
let held = v(xmacro.xarray.xs3_2.xc1_hs) - v(xmacro.xarray.xs3_2.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled9
echo cell 3 9 $&hold $&source
let held = v(xmacro.xarray.xs3_2.xc2_hs) - v(xmacro.xarray.xs3_2.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled10
echo cell 3 10 $&hold $&source
let held = v(xmacro.xarray.xs3_2.xc3_hs) - v(xmacro.xarray.xs3_2.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled11
echo cell 3 11 $&hold $&source
let held = v(xmacro.xarray.xs3_3.xc0_hs) - v(xmacro.xarray.xs3_3.xc0_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled12
echo cell 3 12 $&hold $&source
let held = v(xmacro.xarray.xs3_3.xc1_hs) - v(xmacro.xarray.xs3_3.xc1_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled13
echo cell 3 13 $&hold $&source
let held = v(xmacro.xarray.xs3_3.xc2_hs) - v(xmacro.xarray.xs3_3.xc2_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled14
echo cell 3 14 $&hold $&source
let held = v(xmacro.xarray.xs3_3.xc3_hs) - v(xmacro.xarray.xs3_3.xc3_hr)
meas tran hold find held at=3.35u
meas tran source find v(src3) at=$&sampled15
echo cell 3 15 $&hold $&source

* OUTPUT GRID FOR THE JUDGE
let vdiff = v(voutp) - v(voutn)
let endout = v(endl)
let ptr0 = v(ptrl0)
let ptr1 = v(ptrl1)
let ptr2 = v(ptrl2)
let ptr3 = v(ptrl3)
let csel0 = v(xmacro.csel0)
let csel1 = v(xmacro.csel1)
let csel2 = v(xmacro.csel2)
let csel3 = v(xmacro.csel3)
let csel4 = v(xmacro.csel4)
let csel5 = v(xmacro.csel5)
let csel6 = v(xmacro.csel6)
let csel7 = v(xmacro.csel7)
let csel8 = v(xmacro.csel8)
let csel9 = v(xmacro.csel9)
let csel10 = v(xmacro.csel10)
let csel11 = v(xmacro.csel11)
let csel12 = v(xmacro.csel12)
let csel13 = v(xmacro.csel13)
let csel14 = v(xmacro.csel14)
let csel15 = v(xmacro.csel15)
let rsel0 = v(xmacro.rsel0)
let rsel1 = v(xmacro.rsel1)
let rsel2 = v(xmacro.rsel2)
let rsel3 = v(xmacro.rsel3)
linearize vdiff endout ptr0 ptr1 ptr2 ptr3 csel0 csel1 csel2 csel3 csel4 csel5 csel6 csel7 csel8 csel9 csel10 csel11 csel12 csel13 csel14 csel15 rsel0 rsel1 rsel2 rsel3
set wr_singlescale
set wr_vecnames
wrdata pattern.dat vdiff endout ptr0 ptr1 ptr2 ptr3 csel0 csel1 csel2 csel3 csel4 csel5 csel6 csel7 csel8 csel9 csel10 csel11 csel12 csel13 csel14 csel15 rsel0 rsel1 rsel2 rsel3
rusage all
.endc
.end
