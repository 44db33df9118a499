.subckt illstore VIN0 VIN1 VIN2 VIN3 VREF IBIAS WEL0 WEL1 WEL2 WEL3 WEL4 WEL5 WEL6 WEL7 WEL8 WEL9 WEL10 WEL11 WEL12 WEL13 WEL14 WEL15 CSELL0 CSELL1 CSELL2 CSELL3 CSELL4 CSELL5 CSELL6 CSELL7 CSELL8 CSELL9 CSELL10 CSELL11 CSELL12 CSELL13 CSELL14 CSELL15 RSELL0 RSELL1 RSELL2 RSELL3 GTRIM0 GTRIM1 GTRIM2 GTRIM3 VOUTP VOUTN VDDA VDDD VSSA
* WRITE ENABLES
XSHIFTWE0 WEL0 WE0 WEB0 VDDD VDDA VSSA lvlshift delay=28u
XSHIFTWE1 WEL1 WE1 WEB1 VDDD VDDA VSSA lvlshift delay=28u
XSHIFTWE2 WEL2 WE2 WEB2 VDDD VDDA VSSA lvlshift delay=28u
XSHIFTWE3 WEL3 WE3 WEB3 VDDD VDDA VSSA lvlshift delay=28u
XSHIFTWE4 WEL4 WE4 WEB4 VDDD VDDA VSSA lvlshift delay=28u
XSHIFTWE5 WEL5 WE5 WEB5 VDDD VDDA VSSA lvlshift delay=28u
XSHIFTWE6 WEL6 WE6 WEB6 VDDD VDDA VSSA lvlshift delay=28u
XSHIFTWE7 WEL7 WE7 WEB7 VDDD VDDA VSSA lvlshift delay=28u
XSHIFTWE8 WEL8 WE8 WEB8 VDDD VDDA VSSA lvlshift delay=28u
XSHIFTWE9 WEL9 WE9 WEB9 VDDD VDDA VSSA lvlshift delay=28u
XSHIFTWE10 WEL10 WE10 WEB10 VDDD VDDA VSSA lvlshift delay=28u
XSHIFTWE11 WEL11 WE11 WEB11 VDDD VDDA VSSA lvlshift delay=28u
XSHIFTWE12 WEL12 WE12 WEB12 VDDD VDDA VSSA lvlshift delay=28u
XSHIFTWE13 WEL13 WE13 WEB13 VDDD VDDA VSSA lvlshift delay=28u
XSHIFTWE14 WEL14 WE14 WEB14 VDDD VDDA VSSA lvlshift delay=28u
XSHIFTWE15 WEL15 WE15 WEB15 VDDD VDDA VSSA lvlshift delay=28u

* COLUMN AND ROW SELECTS
XSHIFTCSEL0 CSELL0 CSEL0 CSELB0 VDDD VDDA VSSA lvlshift
XSHIFTCSEL1 CSELL1 CSEL1 CSELB1 VDDD VDDA VSSA lvlshift
XSHIFTCSEL2 CSELL2 CSEL2 CSELB2 VDDD VDDA VSSA lvlshift
XSHIFTCSEL3 CSELL3 CSEL3 CSELB3 VDDD VDDA VSSA lvlshift
XSHIFTCSEL4 CSELL4 CSEL4 CSELB4 VDDD VDDA VSSA lvlshift
XSHIFTCSEL5 CSELL5 CSEL5 CSELB5 VDDD VDDA VSSA lvlshift
XSHIFTCSEL6 CSELL6 CSEL6 CSELB6 VDDD VDDA VSSA lvlshift
XSHIFTCSEL7 CSELL7 CSEL7 CSELB7 VDDD VDDA VSSA lvlshift
XSHIFTCSEL8 CSELL8 CSEL8 CSELB8 VDDD VDDA VSSA lvlshift
XSHIFTCSEL9 CSELL9 CSEL9 CSELB9 VDDD VDDA VSSA lvlshift
XSHIFTCSEL10 CSELL10 CSEL10 CSELB10 VDDD VDDA VSSA lvlshift
XSHIFTCSEL11 CSELL11 CSEL11 CSELB11 VDDD VDDA VSSA lvlshift
XSHIFTCSEL12 CSELL12 CSEL12 CSELB12 VDDD VDDA VSSA lvlshift
XSHIFTCSEL13 CSELL13 CSEL13 CSELB13 VDDD VDDA VSSA lvlshift
XSHIFTCSEL14 CSELL14 CSEL14 CSELB14 VDDD VDDA VSSA lvlshift
XSHIFTCSEL15 CSELL15 CSEL15 CSELB15 VDDD VDDA VSSA lvlshift
XSHIFTRSEL0 RSELL0 RSEL0 RSELB0 VDDD VDDA VSSA lvlshift
XSHIFTRSEL1 RSELL1 RSEL1 RSELB1 VDDD VDDA VSSA lvlshift
XSHIFTRSEL2 RSELL2 RSEL2 RSELB2 VDDD VDDA VSSA lvlshift
XSHIFTRSEL3 RSELL3 RSEL3 RSELB3 VDDD VDDA VSSA lvlshift

* GAIN TRIM
XSHIFTGTRIM0 GTRIM0 G0 GB0 VDDD VDDA VSSA lvlshift
XSHIFTGTRIM1 GTRIM1 G1 GB1 VDDD VDDA VSSA lvlshift
XSHIFTGTRIM2 GTRIM2 G2 GB2 VDDD VDDA VSSA lvlshift
XSHIFTGTRIM3 GTRIM3 G3 GB3 VDDD VDDA VSSA lvlshift

* ARRAY
XARRAY VIN0 VIN1 VIN2 VIN3 VREF WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15 WEB0 WEB1 WEB2 WEB3 WEB4 WEB5 WEB6 WEB7 WEB8 WEB9 WEB10 WEB11 WEB12 WEB13 WEB14 WEB15 RSEL0 RSEL1 RSEL2 RSEL3 CSEL0 CSEL1 CSEL2 CSEL3 CSEL4 CSEL5 CSEL6 CSEL7 CSEL8 CSEL9 CSEL10 CSEL11 CSEL12 CSEL13 CSEL14 CSEL15 VBP BUSS BUSR VDDA VSSA array

* BIAS AND READOUT
XBIAS IBIAS VBP VBPR VBNR VDDA VSSA bias
XREADOUT BUSS BUSR VOUTP VOUTN G0 G1 G2 G3 GB0 GB1 GB2 GB3 VREF VBPR VBNR VDDA VSSA readout
.ends illstore
