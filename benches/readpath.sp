* One slice of channel 0 with the readout, as the slice benches use it. readpath takes the host's
* 1.2 V write-enable and select logic through kit buffers and the macro's level shifters. The gain
* code's lines G0..G3 and GB0..GB3 are pins: a run holds its code, and a static shifter's outputs sit
* at the rails (G at VDDA for a 1 and GB at VDDA for a 0), so the bench drives them from sources that
* follow VDDA in place of four shifters that never switch. slicepath, which the cell benches
* drive with their own write and select edges, holds the slice, the other 60 cells' deselected
* followers on the buses, the bias block, the readout and the SAR's 4 pF per side.
.subckt readpath VIN VREF IBIAS WEL0 WEL1 WEL2 WEL3 CSELL0 CSELL1 CSELL2 CSELL3 RSELL G0 G1 G2 G3 GB0 GB1 GB2 GB3 VOUTP VOUTN VDDA VDDD VSSA

* HOST BUFFERS
XBUFWE0 BWE0 WEL0 VDDD VSSA sg13g2_buf_1
XBUFWE1 BWE1 WEL1 VDDD VSSA sg13g2_buf_1
XBUFWE2 BWE2 WEL2 VDDD VSSA sg13g2_buf_1
XBUFWE3 BWE3 WEL3 VDDD VSSA sg13g2_buf_1
XBUFCSEL0 BCSEL0 CSELL0 VDDD VSSA sg13g2_buf_1
XBUFCSEL1 BCSEL1 CSELL1 VDDD VSSA sg13g2_buf_1
XBUFCSEL2 BCSEL2 CSELL2 VDDD VSSA sg13g2_buf_1
XBUFCSEL3 BCSEL3 CSELL3 VDDD VSSA sg13g2_buf_1
XBUFRSEL BRSEL RSELL VDDD VSSA sg13g2_buf_1

* LEVEL SHIFTERS
XSHIFTWE0 BWE0 WE0 WEB0 VDDD VDDA VSSA lvlshift delay=28u
XSHIFTWE1 BWE1 WE1 WEB1 VDDD VDDA VSSA lvlshift delay=28u
XSHIFTWE2 BWE2 WE2 WEB2 VDDD VDDA VSSA lvlshift delay=28u
XSHIFTWE3 BWE3 WE3 WEB3 VDDD VDDA VSSA lvlshift delay=28u
XSHIFTCSEL0 BCSEL0 CSEL0 CSELB0 VDDD VDDA VSSA lvlshift
XSHIFTCSEL1 BCSEL1 CSEL1 CSELB1 VDDD VDDA VSSA lvlshift
XSHIFTCSEL2 BCSEL2 CSEL2 CSELB2 VDDD VDDA VSSA lvlshift
XSHIFTCSEL3 BCSEL3 CSEL3 CSELB3 VDDD VDDA VSSA lvlshift
XSHIFTRSEL BRSEL RSEL RSELB VDDD VDDA VSSA lvlshift

* SLICE AND READOUT
XPATH VIN VREF IBIAS WE0 WE1 WE2 WE3 WEB0 WEB1 WEB2 WEB3 RSEL CSEL0 CSEL1 CSEL2 CSEL3 G0 G1 G2 G3 GB0 GB1 GB2 GB3 VOUTP VOUTN VDDA VSSA slicepath
.ends readpath

.subckt slicepath VIN VREF IBIAS WE0 WE1 WE2 WE3 WEB0 WEB1 WEB2 WEB3 RSEL CSEL0 CSEL1 CSEL2 CSEL3 G0 G1 G2 G3 GB0 GB1 GB2 GB3 VOUTP VOUTN VDDA VSSA
* LINE LOADS
* Each line also runs past the other three channels' cells: three more gate loads each.
XLINEWE0 WE0 VSSA cparasitic c=0.2p
XLINEWE1 WE1 VSSA cparasitic c=0.2p
XLINEWE2 WE2 VSSA cparasitic c=0.2p
XLINEWE3 WE3 VSSA cparasitic c=0.2p
XLINEWEB0 WEB0 VSSA cparasitic c=0.15p
XLINEWEB1 WEB1 VSSA cparasitic c=0.15p
XLINEWEB2 WEB2 VSSA cparasitic c=0.15p
XLINEWEB3 WEB3 VSSA cparasitic c=0.15p
XLINECSEL0 CSEL0 VSSA cparasitic c=0.1p
XLINECSEL1 CSEL1 VSSA cparasitic c=0.1p
XLINECSEL2 CSEL2 VSSA cparasitic c=0.1p
XLINECSEL3 CSEL3 VSSA cparasitic c=0.1p
XLINERSEL RSEL VSSA cparasitic c=0.4p

* SLICE, OTHER CELLS, BIAS AND READOUT
XSLICE VIN VREF WE0 WE1 WE2 WE3 WEB0 WEB1 WEB2 WEB3 RSEL CSEL0 CSEL1 CSEL2 CSEL3 VBP BUSS BUSR VDDA VSSA slice
XLOADREPLICA VREF VBP VBNLOAD VDDA VSSA replica
XLOAD BUSS BUSR VBNLOAD VDDA VSSA busload
XBIAS IBIAS VBP VBPR VBNR VDDA VSSA bias
XREADOUT BUSS BUSR VOUTP VOUTN G0 G1 G2 G3 GB0 GB1 GB2 GB3 VREF VBPR VBNR VDDA VSSA readout

* SAR INPUT
XSARP VOUTP VSSA cap_cmim w=51.6u l=51.6u                     ; 4.0 pF
XSARN VOUTN VSSA cap_cmim w=51.6u l=51.6u
.ends slicepath
