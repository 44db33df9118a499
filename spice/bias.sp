.subckt bias IBIAS VBP VBPR VBNR VDDA VSSA
* REFERENCE DIODE
XDIODE IBIAS IBIAS VSSA VSSA sg13_hv_nmos w=8u l=2u ng=2       ; gm/ID table, tt: about 8 at 1.25 uA/um

* ARRAY BIAS LINE
XCOPYA VBP IBIAS VSSA VSSA sg13_hv_nmos w=8u l=2u ng=2
XLINEA VBP VBP VDDA VDDA sg13_hv_pmos w=10u l=4u ng=5          ; five 2u/4u units, 2 uA each

* READOUT PMOS LINE
* Bus sources are 20 of these fingers, so the line is set for a low Vdsat rather than low noise.
XCOPYP VBPR IBIAS VSSA VSSA sg13_hv_nmos w=8u l=2u ng=2
XLINEP VBPR VBPR VDDA VDDA sg13_hv_pmos w=24u l=1u ng=2         ; gm/ID table, tt: about 10 at 0.42 uA/um, Vdsat near 0.2 V

* READOUT NMOS LINE
XCOPYN VBNR VBPR VDDA VDDA sg13_hv_pmos w=24u l=1u ng=2
XLINEN VBNR VBNR VSSA VSSA sg13_hv_nmos w=8u l=2u ng=1          ; 10 uA unit of the OTA's tail and sinks, gm/ID about 8
.ends bias
