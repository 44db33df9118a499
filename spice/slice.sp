.subckt slice VIN VREF WE0 WE1 WE2 WE3 WEB0 WEB1 WEB2 WEB3 RSEL CSEL0 CSEL1 CSEL2 CSEL3 VBP BUSS BUSR VDDA VSSA
* CELLS
XC0 VIN VREF WE0 WEB0 VBN RSEL CSEL0 BUSS BUSR VDDA VSSA cell
XC1 VIN VREF WE1 WEB1 VBN RSEL CSEL1 BUSS BUSR VDDA VSSA cell
XC2 VIN VREF WE2 WEB2 VBN RSEL CSEL2 BUSS BUSR VDDA VSSA cell
XC3 VIN VREF WE3 WEB3 VBN RSEL CSEL3 BUSS BUSR VDDA VSSA cell

* REPLICA BIAS
XREPLICA VREF VBP VBN VDDA VSSA replica
.ends slice
