.subckt array VIN0 VIN1 VIN2 VIN3 VREF WE0 WE1 WE2 WE3 WE4 WE5 WE6 WE7 WE8 WE9 WE10 WE11 WE12 WE13 WE14 WE15 WEB0 WEB1 WEB2 WEB3 WEB4 WEB5 WEB6 WEB7 WEB8 WEB9 WEB10 WEB11 WEB12 WEB13 WEB14 WEB15 RSEL0 RSEL1 RSEL2 RSEL3 CSEL0 CSEL1 CSEL2 CSEL3 CSEL4 CSEL5 CSEL6 CSEL7 CSEL8 CSEL9 CSEL10 CSEL11 CSEL12 CSEL13 CSEL14 CSEL15 VBP BUSS BUSR VDDA VSSA
* CHANNELS
XS0_0 VIN0 VREF WE0 WE1 WE2 WE3 WEB0 WEB1 WEB2 WEB3 RSEL0 CSEL0 CSEL1 CSEL2 CSEL3 VBP BUSS BUSR VDDA VSSA slice
XS0_1 VIN0 VREF WE4 WE5 WE6 WE7 WEB4 WEB5 WEB6 WEB7 RSEL0 CSEL4 CSEL5 CSEL6 CSEL7 VBP BUSS BUSR VDDA VSSA slice
XS0_2 VIN0 VREF WE8 WE9 WE10 WE11 WEB8 WEB9 WEB10 WEB11 RSEL0 CSEL8 CSEL9 CSEL10 CSEL11 VBP BUSS BUSR VDDA VSSA slice
XS0_3 VIN0 VREF WE12 WE13 WE14 WE15 WEB12 WEB13 WEB14 WEB15 RSEL0 CSEL12 CSEL13 CSEL14 CSEL15 VBP BUSS BUSR VDDA VSSA slice
XS1_0 VIN1 VREF WE0 WE1 WE2 WE3 WEB0 WEB1 WEB2 WEB3 RSEL1 CSEL0 CSEL1 CSEL2 CSEL3 VBP BUSS BUSR VDDA VSSA slice
XS1_1 VIN1 VREF WE4 WE5 WE6 WE7 WEB4 WEB5 WEB6 WEB7 RSEL1 CSEL4 CSEL5 CSEL6 CSEL7 VBP BUSS BUSR VDDA VSSA slice
XS1_2 VIN1 VREF WE8 WE9 WE10 WE11 WEB8 WEB9 WEB10 WEB11 RSEL1 CSEL8 CSEL9 CSEL10 CSEL11 VBP BUSS BUSR VDDA VSSA slice
XS1_3 VIN1 VREF WE12 WE13 WE14 WE15 WEB12 WEB13 WEB14 WEB15 RSEL1 CSEL12 CSEL13 CSEL14 CSEL15 VBP BUSS BUSR VDDA VSSA slice
XS2_0 VIN2 VREF WE0 WE1 WE2 WE3 WEB0 WEB1 WEB2 WEB3 RSEL2 CSEL0 CSEL1 CSEL2 CSEL3 VBP BUSS BUSR VDDA VSSA slice
XS2_1 VIN2 VREF WE4 WE5 WE6 WE7 WEB4 WEB5 WEB6 WEB7 RSEL2 CSEL4 CSEL5 CSEL6 CSEL7 VBP BUSS BUSR VDDA VSSA slice
XS2_2 VIN2 VREF WE8 WE9 WE10 WE11 WEB8 WEB9 WEB10 WEB11 RSEL2 CSEL8 CSEL9 CSEL10 CSEL11 VBP BUSS BUSR VDDA VSSA slice
XS2_3 VIN2 VREF WE12 WE13 WE14 WE15 WEB12 WEB13 WEB14 WEB15 RSEL2 CSEL12 CSEL13 CSEL14 CSEL15 VBP BUSS BUSR VDDA VSSA slice
XS3_0 VIN3 VREF WE0 WE1 WE2 WE3 WEB0 WEB1 WEB2 WEB3 RSEL3 CSEL0 CSEL1 CSEL2 CSEL3 VBP BUSS BUSR VDDA VSSA slice
XS3_1 VIN3 VREF WE4 WE5 WE6 WE7 WEB4 WEB5 WEB6 WEB7 RSEL3 CSEL4 CSEL5 CSEL6 CSEL7 VBP BUSS BUSR VDDA VSSA slice
XS3_2 VIN3 VREF WE8 WE9 WE10 WE11 WEB8 WEB9 WEB10 WEB11 RSEL3 CSEL8 CSEL9 CSEL10 CSEL11 VBP BUSS BUSR VDDA VSSA slice
XS3_3 VIN3 VREF WE12 WE13 WE14 WE15 WEB12 WEB13 WEB14 WEB15 RSEL3 CSEL12 CSEL13 CSEL14 CSEL15 VBP BUSS BUSR VDDA VSSA slice

* BUS WIRES
* 64 cells of 30 um pitch, 1.9 mm at 0.15 fF/um
XWIRESIG BUSS VSSA cparasitic c=290f
XWIREREF BUSR VSSA cparasitic c=290f

* WRITE AND COLUMN LINES
* Each crosses four channels, about 320 um
XWIREWE0 WE0 VSSA cparasitic c=48f
XWIREWEB0 WEB0 VSSA cparasitic c=48f
XWIRECSEL0 CSEL0 VSSA cparasitic c=48f
XWIREWE1 WE1 VSSA cparasitic c=48f
XWIREWEB1 WEB1 VSSA cparasitic c=48f
XWIRECSEL1 CSEL1 VSSA cparasitic c=48f
XWIREWE2 WE2 VSSA cparasitic c=48f
XWIREWEB2 WEB2 VSSA cparasitic c=48f
XWIRECSEL2 CSEL2 VSSA cparasitic c=48f
XWIREWE3 WE3 VSSA cparasitic c=48f
XWIREWEB3 WEB3 VSSA cparasitic c=48f
XWIRECSEL3 CSEL3 VSSA cparasitic c=48f
XWIREWE4 WE4 VSSA cparasitic c=48f
XWIREWEB4 WEB4 VSSA cparasitic c=48f
XWIRECSEL4 CSEL4 VSSA cparasitic c=48f
XWIREWE5 WE5 VSSA cparasitic c=48f
XWIREWEB5 WEB5 VSSA cparasitic c=48f
XWIRECSEL5 CSEL5 VSSA cparasitic c=48f
XWIREWE6 WE6 VSSA cparasitic c=48f
XWIREWEB6 WEB6 VSSA cparasitic c=48f
XWIRECSEL6 CSEL6 VSSA cparasitic c=48f
XWIREWE7 WE7 VSSA cparasitic c=48f
XWIREWEB7 WEB7 VSSA cparasitic c=48f
XWIRECSEL7 CSEL7 VSSA cparasitic c=48f
XWIREWE8 WE8 VSSA cparasitic c=48f
XWIREWEB8 WEB8 VSSA cparasitic c=48f
XWIRECSEL8 CSEL8 VSSA cparasitic c=48f
XWIREWE9 WE9 VSSA cparasitic c=48f
XWIREWEB9 WEB9 VSSA cparasitic c=48f
XWIRECSEL9 CSEL9 VSSA cparasitic c=48f
XWIREWE10 WE10 VSSA cparasitic c=48f
XWIREWEB10 WEB10 VSSA cparasitic c=48f
XWIRECSEL10 CSEL10 VSSA cparasitic c=48f
XWIREWE11 WE11 VSSA cparasitic c=48f
XWIREWEB11 WEB11 VSSA cparasitic c=48f
XWIRECSEL11 CSEL11 VSSA cparasitic c=48f
XWIREWE12 WE12 VSSA cparasitic c=48f
XWIREWEB12 WEB12 VSSA cparasitic c=48f
XWIRECSEL12 CSEL12 VSSA cparasitic c=48f
XWIREWE13 WE13 VSSA cparasitic c=48f
XWIREWEB13 WEB13 VSSA cparasitic c=48f
XWIRECSEL13 CSEL13 VSSA cparasitic c=48f
XWIREWE14 WE14 VSSA cparasitic c=48f
XWIREWEB14 WEB14 VSSA cparasitic c=48f
XWIRECSEL14 CSEL14 VSSA cparasitic c=48f
XWIREWE15 WE15 VSSA cparasitic c=48f
XWIREWEB15 WEB15 VSSA cparasitic c=48f
XWIRECSEL15 CSEL15 VSSA cparasitic c=48f

* ROW LINES
* Each runs 16 columns, about 480 um
XWIRERSEL0 RSEL0 VSSA cparasitic c=72f
XWIRERSEL1 RSEL1 VSSA cparasitic c=72f
XWIRERSEL2 RSEL2 VSSA cparasitic c=72f
XWIRERSEL3 RSEL3 VSSA cparasitic c=72f

* BIAS LINE
* VBP runs all four channels; the slices hold their own VIN and VREF wires
XWIREBIAS VBP VSSA cparasitic c=290f
.ends array
