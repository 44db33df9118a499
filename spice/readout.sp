.subckt readout BUSS BUSR VOUTP VOUTN G0 G1 G2 G3 G0B G1B G2B G3B VREF VBPR VBNR VDDA VSSA
XNETWORK BUSS BUSR VIRTUALS VIRTUALR VOUTP VOUTN CMS VCMREF G0 G1 G2 G3 G0B G1B G2B G3B VREF VBPR VBNR VDDA VSSA readout_network
XAMPLIFIER VIRTUALS VIRTUALR VOUTP VOUTN CMS VCMREF VBNR VDDA VSSA ota
.ends readout

.subckt readout_network BUSS BUSR VIRTUALS VIRTUALR VOUTP VOUTN CMS VCMREF G0 G1 G2 G3 G0B G1B G2B G3B VREF VBPR VBNR VDDA VSSA
* BUS SOURCES
* Cascoded so that VDDA ripple across a source does not move its current: the two second followers
* carry different currents at the range ends and so split a common bus current unequally.
XSOURCES SOURCES VBPR VDDA VDDA sg13_hv_pmos w=480u l=1u ng=20    ; 200 uA, twenty VBPR fingers
XCASCODES BUSS VBPC SOURCES VDDA sg13_hv_pmos w=960u l=0.5u ng=40 ; low Vdsat for the top of the range
XSOURCER SOURCER VBPR VDDA VDDA sg13_hv_pmos w=480u l=1u ng=20
XCASCODER BUSR VBPC SOURCER VDDA sg13_hv_pmos w=960u l=0.5u ng=40

* CASCODE BIAS
* One 10 uA unit of the OTA's line into a narrow diode. With VDDA 50 mV below the corner's and 2.6 V
* in, each source sits 25 to 45 mV above its Vdsat and each cascode 48 mV or more, ss at 125 C the
* least (operating points at the five corners, ss at 125 C and ff at 3.0 V).
XCASCODEBIAS VBPC VBPC VDDA VDDA sg13_hv_pmos w=8u l=1u ng=1
XCASCODESINK VBPC VBNR VSSA VSSA sg13_hv_nmos w=8u l=2u ng=1

* INPUT RESISTORS
* The dummy switch is 2.25 trim switches wide, so its resistance cancels in Rf/Rin at the middle code.
XINS BUSS INS VSSA rsil w=1u l=1455.8u                       ; 10 kohm
XDUMMYS INS VIRTUALS VDDA VSSA VDDA VSSA readout_dummy
XINR BUSR INR VSSA rsil w=1u l=1455.8u
XDUMMYR INR VIRTUALR VDDA VSSA VDDA VSSA readout_dummy

* FEEDBACK STRING, SIGNAL SIDE
XBASES VOUTN TAPS0 VSSA rsil w=1u l=2621.5u                ; 18 kohm
XSTEPS0 TAPS0 TAPS1 VSSA rsil w=1u l=86.2u              ; 600 ohm
XSTEPS1 TAPS1 TAPS2 VSSA rsil w=1u l=86.2u
XSTEPS2 TAPS2 TAPS3 VSSA rsil w=1u l=86.2u
XSTEPS3 TAPS3 TAPS4 VSSA rsil w=1u l=86.2u
XSTEPS4 TAPS4 TAPS5 VSSA rsil w=1u l=86.2u
XSTEPS5 TAPS5 TAPS6 VSSA rsil w=1u l=86.2u
XSTEPS6 TAPS6 TAPS7 VSSA rsil w=1u l=86.2u
XSTEPS7 TAPS7 TAPS8 VSSA rsil w=1u l=86.2u
XSTEPS8 TAPS8 TAPS9 VSSA rsil w=1u l=86.2u
XSTEPS9 TAPS9 TAPS10 VSSA rsil w=1u l=86.2u
XSTEPS10 TAPS10 TAPS11 VSSA rsil w=1u l=86.2u
XSTEPS11 TAPS11 TAPS12 VSSA rsil w=1u l=86.2u
XSTEPS12 TAPS12 TAPS13 VSSA rsil w=1u l=86.2u
XSTEPS13 TAPS13 TAPS14 VSSA rsil w=1u l=86.2u
XSTEPS14 TAPS14 TAPS15 VSSA rsil w=1u l=86.2u

* PHASE LEAD
* The sixteen tap switches load the virtual ground; this 1 pF balances that load against Rin.
XLEADS VOUTN VIRTUALS cap_cmim w=25.8u l=25.8u

* TAP SWITCHES, SIGNAL SIDE
XTAPS0 TAPS0 VIRTUALS ON0 OFF0 VDDA VSSA readout_switch
XTAPS1 TAPS1 VIRTUALS ON1 OFF1 VDDA VSSA readout_switch
XTAPS2 TAPS2 VIRTUALS ON2 OFF2 VDDA VSSA readout_switch
XTAPS3 TAPS3 VIRTUALS ON3 OFF3 VDDA VSSA readout_switch
XTAPS4 TAPS4 VIRTUALS ON4 OFF4 VDDA VSSA readout_switch
XTAPS5 TAPS5 VIRTUALS ON5 OFF5 VDDA VSSA readout_switch
XTAPS6 TAPS6 VIRTUALS ON6 OFF6 VDDA VSSA readout_switch
XTAPS7 TAPS7 VIRTUALS ON7 OFF7 VDDA VSSA readout_switch
XTAPS8 TAPS8 VIRTUALS ON8 OFF8 VDDA VSSA readout_switch
XTAPS9 TAPS9 VIRTUALS ON9 OFF9 VDDA VSSA readout_switch
XTAPS10 TAPS10 VIRTUALS ON10 OFF10 VDDA VSSA readout_switch
XTAPS11 TAPS11 VIRTUALS ON11 OFF11 VDDA VSSA readout_switch
XTAPS12 TAPS12 VIRTUALS ON12 OFF12 VDDA VSSA readout_switch
XTAPS13 TAPS13 VIRTUALS ON13 OFF13 VDDA VSSA readout_switch
XTAPS14 TAPS14 VIRTUALS ON14 OFF14 VDDA VSSA readout_switch
XTAPS15 TAPS15 VIRTUALS ON15 OFF15 VDDA VSSA readout_switch

* FEEDBACK STRING, REFERENCE SIDE
XBASER VOUTP TAPR0 VSSA rsil w=1u l=2621.5u
XSTEPR0 TAPR0 TAPR1 VSSA rsil w=1u l=86.2u
XSTEPR1 TAPR1 TAPR2 VSSA rsil w=1u l=86.2u
XSTEPR2 TAPR2 TAPR3 VSSA rsil w=1u l=86.2u
XSTEPR3 TAPR3 TAPR4 VSSA rsil w=1u l=86.2u
XSTEPR4 TAPR4 TAPR5 VSSA rsil w=1u l=86.2u
XSTEPR5 TAPR5 TAPR6 VSSA rsil w=1u l=86.2u
XSTEPR6 TAPR6 TAPR7 VSSA rsil w=1u l=86.2u
XSTEPR7 TAPR7 TAPR8 VSSA rsil w=1u l=86.2u
XSTEPR8 TAPR8 TAPR9 VSSA rsil w=1u l=86.2u
XSTEPR9 TAPR9 TAPR10 VSSA rsil w=1u l=86.2u
XSTEPR10 TAPR10 TAPR11 VSSA rsil w=1u l=86.2u
XSTEPR11 TAPR11 TAPR12 VSSA rsil w=1u l=86.2u
XSTEPR12 TAPR12 TAPR13 VSSA rsil w=1u l=86.2u
XSTEPR13 TAPR13 TAPR14 VSSA rsil w=1u l=86.2u
XSTEPR14 TAPR14 TAPR15 VSSA rsil w=1u l=86.2u

* PHASE LEAD
XLEADR VOUTP VIRTUALR cap_cmim w=25.8u l=25.8u

* TAP SWITCHES, REFERENCE SIDE
XTAPR0 TAPR0 VIRTUALR ON0 OFF0 VDDA VSSA readout_switch
XTAPR1 TAPR1 VIRTUALR ON1 OFF1 VDDA VSSA readout_switch
XTAPR2 TAPR2 VIRTUALR ON2 OFF2 VDDA VSSA readout_switch
XTAPR3 TAPR3 VIRTUALR ON3 OFF3 VDDA VSSA readout_switch
XTAPR4 TAPR4 VIRTUALR ON4 OFF4 VDDA VSSA readout_switch
XTAPR5 TAPR5 VIRTUALR ON5 OFF5 VDDA VSSA readout_switch
XTAPR6 TAPR6 VIRTUALR ON6 OFF6 VDDA VSSA readout_switch
XTAPR7 TAPR7 VIRTUALR ON7 OFF7 VDDA VSSA readout_switch
XTAPR8 TAPR8 VIRTUALR ON8 OFF8 VDDA VSSA readout_switch
XTAPR9 TAPR9 VIRTUALR ON9 OFF9 VDDA VSSA readout_switch
XTAPR10 TAPR10 VIRTUALR ON10 OFF10 VDDA VSSA readout_switch
XTAPR11 TAPR11 VIRTUALR ON11 OFF11 VDDA VSSA readout_switch
XTAPR12 TAPR12 VIRTUALR ON12 OFF12 VDDA VSSA readout_switch
XTAPR13 TAPR13 VIRTUALR ON13 OFF13 VDDA VSSA readout_switch
XTAPR14 TAPR14 VIRTUALR ON14 OFF14 VDDA VSSA readout_switch
XTAPR15 TAPR15 VIRTUALR ON15 OFF15 VDDA VSSA readout_switch

* CODE DECODER
XDECODE0 G0B G1B G2B G3B ON0 OFF0 VDDA VSSA readout_gate
XDECODE1 G0 G1B G2B G3B ON1 OFF1 VDDA VSSA readout_gate
XDECODE2 G0B G1 G2B G3B ON2 OFF2 VDDA VSSA readout_gate
XDECODE3 G0 G1 G2B G3B ON3 OFF3 VDDA VSSA readout_gate
XDECODE4 G0B G1B G2 G3B ON4 OFF4 VDDA VSSA readout_gate
XDECODE5 G0 G1B G2 G3B ON5 OFF5 VDDA VSSA readout_gate
XDECODE6 G0B G1 G2 G3B ON6 OFF6 VDDA VSSA readout_gate
XDECODE7 G0 G1 G2 G3B ON7 OFF7 VDDA VSSA readout_gate
XDECODE8 G0B G1B G2B G3 ON8 OFF8 VDDA VSSA readout_gate
XDECODE9 G0 G1B G2B G3 ON9 OFF9 VDDA VSSA readout_gate
XDECODE10 G0B G1 G2B G3 ON10 OFF10 VDDA VSSA readout_gate
XDECODE11 G0 G1 G2B G3 ON11 OFF11 VDDA VSSA readout_gate
XDECODE12 G0B G1B G2 G3 ON12 OFF12 VDDA VSSA readout_gate
XDECODE13 G0 G1B G2 G3 ON13 OFF13 VDDA VSSA readout_gate
XDECODE14 G0B G1 G2 G3 ON14 OFF14 VDDA VSSA readout_gate
XDECODE15 G0 G1 G2 G3 ON15 OFF15 VDDA VSSA readout_gate

* OUTPUT COMMON-MODE SENSE
XSENSEP VOUTP CMS VSSA rhigh w=1u l=68u                       ; about 100 kohm
XSENSEN VOUTN CMS VSSA rhigh w=1u l=68u
XLEADP VOUTP CMS cap_cmim w=8u l=8u                           ; zero near 17 MHz
XLEADN VOUTN CMS cap_cmim w=8u l=8u

* COMMON-MODE REFERENCE
* Five sevenths of VREF gives 1.50 V from matched units.
XUPPER1 VREF UPPER VSSA rhigh w=1u l=20u                      ; about 30 kohm a unit
XUPPER2 UPPER VCMREF VSSA rhigh w=1u l=20u
XLOWER1 VCMREF LOWER1 VSSA rhigh w=1u l=20u
XLOWER2 LOWER1 LOWER2 VSSA rhigh w=1u l=20u
XLOWER3 LOWER2 LOWER3 VSSA rhigh w=1u l=20u
XLOWER4 LOWER3 LOWER4 VSSA rhigh w=1u l=20u
XLOWER5 LOWER4 VSSA VSSA rhigh w=1u l=20u
XFILTER VCMREF VSSA cap_cmim w=25.77u l=25.77u
.ends readout_network

.subckt readout_switch A B ON OFF VDDA VSSA
XN B ON A VSSA sg13_hv_nmos w=40u l=0.45u ng=4
XP B OFF A VDDA sg13_hv_pmos w=140u l=0.4u ng=4               ; below 90 ohm, 0.5% of 18 kohm, over 1.6 to 2.55 V at ss and sf
.ends readout_switch

.subckt readout_dummy A B ON OFF VDDA VSSA
XN A ON B VSSA sg13_hv_nmos w=90u l=0.45u ng=9
XP A OFF B VDDA sg13_hv_pmos w=315u l=0.4u ng=9
.ends readout_dummy

.subckt readout_gate A B C D ON OFF VDDA VSSA
XPA OFF A VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XPB OFF B VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XPC OFF C VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XPD OFF D VDDA VDDA sg13_hv_pmos w=1u l=0.4u
XNA OFF A NAB VSSA sg13_hv_nmos w=2u l=0.45u
XNB NAB B NBC VSSA sg13_hv_nmos w=2u l=0.45u
XNC NBC C NCD VSSA sg13_hv_nmos w=2u l=0.45u
XND NCD D VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XPO ON OFF VDDA VDDA sg13_hv_pmos w=2u l=0.4u
XNO ON OFF VSSA VSSA sg13_hv_nmos w=1u l=0.45u
.ends readout_gate
