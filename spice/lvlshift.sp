.subckt lvlshift IN OUT OUTB VDDD VDDA VSSA delay=80u

* INPUT INVERTER ON VDDD
* Thick-oxide devices on the 1.2 V supply, so no thin-oxide gate sees VDDA.
XMNI INB IN VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMPI INB IN VDDD VDDD sg13_hv_pmos w=3u l=0.4u      ; hv pmos is weak at 1.08 V gate drive

* CROSS-COUPLED LATCH
XMN1 XB IN VSSA VSSA sg13_hv_nmos w=4u l=0.45u      ; overpowers the pull-up at ss, -40 C, VDDD 1.08 V
XMN2 X INB VSSA VSSA sg13_hv_nmos w=4u l=0.45u
XMP1 XB X VDDA VDDA sg13_hv_pmos w=0.6u l=1u        ; weak, long channel
XMP2 X XB VDDA VDDA sg13_hv_pmos w=0.6u l=1u

* COMPLEMENT OF X
XMN3 XF X VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMP3 XF X VDDA VDDA sg13_hv_pmos w=2u l=0.4u

* TURN-ON DELAY
* The rppd length sets how long an output stays off after its neighbour has switched off (level-shifter
* delay table, all five corners); passives keep the spread small. Selects keep the default, about
* 42 kohm and 0.22 pF, for 6.5 to 8.9 ns. Write enables take 28 um, about 15 kohm, for 2.2 to 3.3 ns:
* at least 1 ns so two cells never share the input, at most 5 ns so the next cell settles the kick.
XR1 XF D VSSA rppd w=0.5u l={delay}
XC1 D VSSA cap_cmim w=12u l=12u
XMN4 DB D VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMP4 DB D VDDA VDDA sg13_hv_pmos w=2u l=0.4u
XMN5 DBB DB VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMP5 DBB DB VDDA VDDA sg13_hv_pmos w=2u l=0.4u

* OUT GATE
* NAND of X and its delayed copy: OUT falls with X and rises only after the delay.
XMN6 P X N6 VSSA sg13_hv_nmos w=4u l=0.45u
XMN7 N6 DB VSSA VSSA sg13_hv_nmos w=4u l=0.45u
XMP6 P X VDDA VDDA sg13_hv_pmos w=4u l=0.4u
XMP7 P DB VDDA VDDA sg13_hv_pmos w=4u l=0.4u

* OUTB GATE
* NOR of the complement and its delayed copy: OUTB rises with XF and falls only after the delay.
XMN8 Q XF VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XMN9 Q DBB VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XMP8 Q XF P8 VDDA sg13_hv_pmos w=8u l=0.4u
XMP9 P8 DBB VDDA VDDA sg13_hv_pmos w=8u l=0.4u

* OUTPUT DRIVERS
* Edges 0.4 to 0.8 ns into a 0.3 pF WE line and 1.0 to 1.6 ns into a 0.6 pF RSEL line.
XMN10 OUT P VSSA VSSA sg13_hv_nmos w=4u l=0.45u ng=2
XMP10 OUT P VDDA VDDA sg13_hv_pmos w=8u l=0.4u ng=2
XMN11 OUTB Q VSSA VSSA sg13_hv_nmos w=4u l=0.45u ng=2
XMP11 OUTB Q VDDA VDDA sg13_hv_pmos w=8u l=0.4u ng=2
.ends lvlshift
