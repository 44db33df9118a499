startup: bias line, replica VBN and readout output common mode from a 1 us supply ramp

* SUPPLY RAMP AND REFERENCES
* The trim code is static at the top code, so its pins follow VDDA.
VDDA VDDA 0 pwl(0 0 1u {vdd})
VREF VREF 0 2.1
IBIAS VDDA IBIAS 10u
VSOURCE SOURCE 0 2.1
RSOURCE SOURCE VIN 200

* BIAS AND ONE SLICE, HOLDING AND DESELECTED
XBIAS IBIAS VBP VBPR VBNR VDDA 0 bias
XSLICE VIN VREF 0 0 0 0 VDDA VDDA VDDA VDDA 0 0 0 0 0 VBP BUSS BUSR VDDA 0 slice

* BUS LOADS
* The other 60 deselected followers at about 100 fF each (.ac of one follower) and 0.4 pF of bus wire.
XBUSLOADS BUSS 0 cparasitic c=6.4p
XBUSLOADR BUSR 0 cparasitic c=6.4p

XREADOUT BUSS BUSR VOUTP VOUTN VDDA VDDA VDDA VDDA 0 0 0 0 VREF VBPR VBNR VDDA 0 readout
XSARP VOUTP 0 cap_cmim w=51.6u l=51.6u                       ; 4.0 pF
XSARN VOUTN 0 cap_cmim w=51.6u l=51.6u

.control
save v(vbp) v(xslice.vbn) v(voutp) v(voutn) v(vdda)
tran 5n 20u 0 20n
let common = (v(voutp) + v(voutn))/2
let line = v(vbp)
let replica = v(xslice.vbn)
set worst = 0

* LAST EXIT FROM THE 1% BAND
foreach signal line replica common
  meas tran final find $signal at=19.9u
  let upper = 1.01*final
  let lower = 0.99*final
  meas tran peak max $signal
  meas tran below when $signal=$&lower cross=last
  let ready = below
  if peak > upper
    meas tran above when $signal=$&upper cross=last
    if above > ready
      let ready = above
    end
  end
  let readyus = ready/1e-6
  echo $signal: final $&final V, within 1% from $&readyus us
  if readyus > $worst
    set worst = $&readyus
  end
end
echo "t_ready_us = $worst"
.endc
.end
