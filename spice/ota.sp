.subckt ota INP INN OUTP OUTN CMS VCMREF VBNR VDDA VSSA
* INPUT PAIR
XINP FIRSTP INP TAIL VSSA sg13_hv_nmos w=40u l=1u ng=4          ; gm/ID table, tt: about 11 at 1.25 uA/um, gm 0.55 mS
XINN FIRSTN INN TAIL VSSA sg13_hv_nmos w=40u l=1u ng=4
* Long units keep the tail current flat over the 1.6 to 3.0 V input common mode.
XTAIL TAIL VBNR VSSA VSSA sg13_hv_nmos w=80u l=2u ng=10         ; ten 10 uA units

* FIRST-STAGE LOADS
* The common-mode loop sets their whole current.
XLOADP FIRSTP CONTROL VDDA VDDA sg13_hv_pmos w=40u l=1u ng=5    ; gm/ID table, tt: about 7 at 1.25 uA/um
XLOADN FIRSTN CONTROL VDDA VDDA sg13_hv_pmos w=40u l=1u ng=5

* OUTPUT STAGE
XDRIVEP OUTP FIRSTP VDDA VDDA sg13_hv_pmos w=120u l=0.5u ng=12  ; gm/ID table, tt: about 8 at 1.67 uA/um, gm 1.6 mS
XDRIVEN OUTN FIRSTN VDDA VDDA sg13_hv_pmos w=120u l=0.5u ng=12
XSINKP OUTP VBNR VSSA VSSA sg13_hv_nmos w=160u l=2u ng=20       ; twenty 10 uA units
XSINKN OUTN VBNR VSSA VSSA sg13_hv_nmos w=160u l=2u ng=20

* MILLER COMPENSATION
XZEROP FIRSTP MILLERP VSSA rppd w=1u l=3.5u                     ; 1 kohm
XZERON FIRSTN MILLERN VSSA rppd w=1u l=3.5u
XMILLERP MILLERP OUTP cap_cmim w=36.5u l=36.5u                  ; 2.0 pF, crossover above 6 MHz at the top code at sf
XMILLERN MILLERN OUTN cap_cmim w=36.5u l=36.5u

* COMMON-MODE AMPLIFIER
* Degeneration keeps the common-mode crossover below the differential one.
XSENSE CONTROL CMS SENSED VSSA sg13_hv_nmos w=4u l=1u ng=1
XREFER MIRROR VCMREF REFERD VSSA sg13_hv_nmos w=4u l=1u ng=1
XDEGENS SENSED CMTAIL VSSA rppd w=1u l=38.5u                   ; 10 kohm
XDEGENR REFERD CMTAIL VSSA rppd w=1u l=38.5u
XCMTAIL CMTAIL VBNR VSSA VSSA sg13_hv_nmos w=16u l=2u ng=2
XCONTROL CONTROL CONTROL VDDA VDDA sg13_hv_pmos w=8u l=1u ng=1  ; one fifth of a load
XMIRROR MIRROR MIRROR VDDA VDDA sg13_hv_pmos w=8u l=1u ng=1
.ends ota
