supply ripple on VDDA through write, hold and read, input-referred
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include busload.sp
.include readpath.sp
.param level=2.1 ripple=50m

* SUPPLIES
* A clean segment from 2.5 us, then 50 mV of 1 MHz ripple from 5.5 us on, with two segments
* starting at 5.5 us and 8.75 us (90 degrees later). In each, the four cells are written 125 ns
* apart (45 degrees of ripple) and read in four 500 ns slots, so write and read land on eight
* ripple phases over 180 degrees.
VDDA vdda 0 pwl(0 0 0.5u {vdd})
BRIPPLE vdda vddaline v = 'time > 5.5u ? ripple * sin(6.283185e6 * (time - 5.5u)) : 0'
VDDD vddd 0 pwl(0 0 0.5u {vddd})
VREF vref 0 pwl(0 0 0.5u 2.1)
IBIAS vddaline ibias 10u
VSOURCE source 0 pwl(0 0 0.5u {level})
RSOURCE source vin 200

* HOST LOGIC, CLKR-TIMED SELECTS
VWE0 wel0 0 pwl(0 0 2650.0n 0 2650.2n {vddd} 2700.0n {vddd} 2700.2n 0 5650.0n 0 5650.2n {vddd} 5700.0n {vddd} 5700.2n 0 8900.0n 0 8900.2n {vddd} 8950.0n {vddd} 8950.2n 0)
VWE1 wel1 0 pwl(0 0 2775.0n 0 2775.2n {vddd} 2825.0n {vddd} 2825.2n 0 5775.0n 0 5775.2n {vddd} 5825.0n {vddd} 5825.2n 0 9025.0n 0 9025.2n {vddd} 9075.0n {vddd} 9075.2n 0)
VWE2 wel2 0 pwl(0 0 2900.0n 0 2900.2n {vddd} 2950.0n {vddd} 2950.2n 0 5900.0n 0 5900.2n {vddd} 5950.0n {vddd} 5950.2n 0 9150.0n 0 9150.2n {vddd} 9200.0n {vddd} 9200.2n 0)
VWE3 wel3 0 pwl(0 0 3025.0n 0 3025.2n {vddd} 3075.0n {vddd} 3075.2n 0 6025.0n 0 6025.2n {vddd} 6075.0n {vddd} 6075.2n 0 9275.0n 0 9275.2n {vddd} 9325.0n {vddd} 9325.2n 0)
VCSEL0 csell0 0 pwl(0 0 3300.0n 0 3300.2n {vddd} 3790.0n {vddd} 3790.2n 0 6300.0n 0 6300.2n {vddd} 6790.0n {vddd} 6790.2n 0 9550.0n 0 9550.2n {vddd} 10040.0n {vddd} 10040.2n 0)
VCSEL1 csell1 0 pwl(0 0 3800.0n 0 3800.2n {vddd} 4290.0n {vddd} 4290.2n 0 6800.0n 0 6800.2n {vddd} 7290.0n {vddd} 7290.2n 0 10050.0n 0 10050.2n {vddd} 10540.0n {vddd} 10540.2n 0)
VCSEL2 csell2 0 pwl(0 0 4300.0n 0 4300.2n {vddd} 4790.0n {vddd} 4790.2n 0 7300.0n 0 7300.2n {vddd} 7790.0n {vddd} 7790.2n 0 10550.0n 0 10550.2n {vddd} 11040.0n {vddd} 11040.2n 0)
VCSEL3 csell3 0 pwl(0 0 4800.0n 0 4800.2n {vddd} 5290.0n {vddd} 5290.2n 0 7800.0n 0 7800.2n {vddd} 8290.0n {vddd} 8290.2n 0 11050.0n 0 11050.2n {vddd} 11540.0n {vddd} 11540.2n 0)
VRSEL rsell 0 pwl(0 0 3300.0n 0 3300.2n {vddd} 3790.0n {vddd} 3790.2n 0 3800.0n 0 3800.2n {vddd} 4290.0n {vddd} 4290.2n 0 4300.0n 0 4300.2n {vddd} 4790.0n {vddd} 4790.2n 0 4800.0n 0 4800.2n {vddd} 5290.0n {vddd} 5290.2n 0 6300.0n 0 6300.2n {vddd} 6790.0n {vddd} 6790.2n 0 6800.0n 0 6800.2n {vddd} 7290.0n {vddd} 7290.2n 0 7300.0n 0 7300.2n {vddd} 7790.0n {vddd} 7790.2n 0 7800.0n 0 7800.2n {vddd} 8290.0n {vddd} 8290.2n 0 9550.0n 0 9550.2n {vddd} 10040.0n {vddd} 10040.2n 0 10050.0n 0 10050.2n {vddd} 10540.0n {vddd} 10540.2n 0 10550.0n 0 10550.2n {vddd} 11040.0n {vddd} 11040.2n 0 11050.0n 0 11050.2n {vddd} 11540.0n {vddd} 11540.2n 0)
VLOW low 0 0
XPATH vin vref ibias wel0 wel1 wel2 wel3 csell0 csell1 csell2 csell3 rsell low low low vddd voutp voutn vddaline vddd 0 readpath

.option klu
.control
save v(voutp) v(voutn)
set worst = 0
foreach level 1.6 2.1 2.6
  alterparam level=$level
  reset
  tran 1n 11.7u 0 5n uic
  let vdiff = v(voutp) - v(voutn)
  meas tran s0c0 find vdiff at=3700.0n
  meas tran s0c1 find vdiff at=4200.0n
  meas tran s0c2 find vdiff at=4700.0n
  meas tran s0c3 find vdiff at=5200.0n
  meas tran s1c0 find vdiff at=6700.0n
  meas tran s1c1 find vdiff at=7200.0n
  meas tran s1c2 find vdiff at=7700.0n
  meas tran s1c3 find vdiff at=8200.0n
  meas tran s2c0 find vdiff at=9950.0n
  meas tran s2c1 find vdiff at=10450.0n
  meas tran s2c2 find vdiff at=10950.0n
  meas tran s2c3 find vdiff at=11450.0n

  * OUTPUT ERROR AGAINST THE CLEAN SEGMENT
  let error = abs(s1c0 - s0c0) * 1e3
  if error > $worst
    set worst = "$&error"
  end
  let error = abs(s1c1 - s0c1) * 1e3
  if error > $worst
    set worst = "$&error"
  end
  let error = abs(s1c2 - s0c2) * 1e3
  if error > $worst
    set worst = "$&error"
  end
  let error = abs(s1c3 - s0c3) * 1e3
  if error > $worst
    set worst = "$&error"
  end
  let error = abs(s2c0 - s0c0) * 1e3
  if error > $worst
    set worst = "$&error"
  end
  let error = abs(s2c1 - s0c1) * 1e3
  if error > $worst
    set worst = "$&error"
  end
  let error = abs(s2c2 - s0c2) * 1e3
  if error > $worst
    set worst = "$&error"
  end
  let error = abs(s2c3 - s0c3) * 1e3
  if error > $worst
    set worst = "$&error"
  end
  if $level = 1.6
    set cleanlow = "$&s0c0"
  end
  if $level = 2.6
    set cleanhigh = "$&s0c0"
  end
  echo level $level: worst output error so far $worst mV
end

* INPUT-REFERRED, OVER THE CHAIN GAIN FROM THE CLEAN READINGS
let chain_gain = ($cleanhigh - $cleanlow) / 1.0
let err_in_mv = $worst / chain_gain
echo "chain_gain = $&chain_gain"
echo "err_in_mv = $&err_in_mv"
.endc
.end
