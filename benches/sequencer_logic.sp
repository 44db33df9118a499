* Host side of the sequencer: the RTL in d_cosim (Icarus), its bridges and the kit buffers that
* drive the macro's logic inputs with real edges. CLKW CLKR TRIG START come from the bench.
.subckt sequencer_logic CLKW CLKR TRIG START WEL0 WEL1 WEL2 WEL3 WEL4 WEL5 WEL6 WEL7 WEL8 WEL9 WEL10 WEL11 WEL12 WEL13 WEL14 WEL15 CSELL0 CSELL1 CSELL2 CSELL3 CSELL4 CSELL5 CSELL6 CSELL7 CSELL8 CSELL9 CSELL10 CSELL11 CSELL12 CSELL13 CSELL14 CSELL15 RSELL0 RSELL1 RSELL2 RSELL3 ENDL PTRL0 PTRL1 PTRL2 PTRL3 VDDD VSSD
* INPUT BUFFERS
XBUFCLKW BCLKW CLKW VDDD VSSD sg13g2_buf_1
XBUFCLKR BCLKR CLKR VDDD VSSD sg13g2_buf_1
XBUFTRIG BTRIG TRIG VDDD VSSD sg13g2_buf_1
XBUFSTART BSTART START VDDD VSSD sg13g2_buf_1

* SEQUENCER
* XSPICE bridges default to 1 ns edges; these match a kit buffer's.
.model logic_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=100p t_fall=100p)
.model sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/sequencer_cosim.vvp"] delay=200p)
ABRIDGEIN [BCLKW BCLKR BTRIG BSTART] [DCLKW DCLKR DTRIG DSTART] logic_in
ASEQUENCER [DCLKW DCLKR DTRIG DSTART]
+ [DWE15 DWE14 DWE13 DWE12 DWE11 DWE10 DWE9 DWE8 DWE7 DWE6 DWE5 DWE4
+ DWE3 DWE2 DWE1 DWE0 DCSEL15 DCSEL14 DCSEL13 DCSEL12 DCSEL11 DCSEL10 DCSEL9 DCSEL8
+ DCSEL7 DCSEL6 DCSEL5 DCSEL4 DCSEL3 DCSEL2 DCSEL1 DCSEL0 DRSEL3 DRSEL2 DRSEL1 DRSEL0
+ DEND DPTR3 DPTR2 DPTR1 DPTR0] sequencer

* BRIDGED OUTPUTS AND BUFFERS
ABRIDGEWEL0 [DWE0] [AWEL0] logic_out
ABRIDGEWEL1 [DWE1] [AWEL1] logic_out
ABRIDGEWEL2 [DWE2] [AWEL2] logic_out
ABRIDGEWEL3 [DWE3] [AWEL3] logic_out
ABRIDGEWEL4 [DWE4] [AWEL4] logic_out
ABRIDGEWEL5 [DWE5] [AWEL5] logic_out
ABRIDGEWEL6 [DWE6] [AWEL6] logic_out
ABRIDGEWEL7 [DWE7] [AWEL7] logic_out
ABRIDGEWEL8 [DWE8] [AWEL8] logic_out
ABRIDGEWEL9 [DWE9] [AWEL9] logic_out
ABRIDGEWEL10 [DWE10] [AWEL10] logic_out
ABRIDGEWEL11 [DWE11] [AWEL11] logic_out
ABRIDGEWEL12 [DWE12] [AWEL12] logic_out
ABRIDGEWEL13 [DWE13] [AWEL13] logic_out
ABRIDGEWEL14 [DWE14] [AWEL14] logic_out
ABRIDGEWEL15 [DWE15] [AWEL15] logic_out
ABRIDGECSELL0 [DCSEL0] [ACSELL0] logic_out
ABRIDGECSELL1 [DCSEL1] [ACSELL1] logic_out
ABRIDGECSELL2 [DCSEL2] [ACSELL2] logic_out
ABRIDGECSELL3 [DCSEL3] [ACSELL3] logic_out
ABRIDGECSELL4 [DCSEL4] [ACSELL4] logic_out
ABRIDGECSELL5 [DCSEL5] [ACSELL5] logic_out
ABRIDGECSELL6 [DCSEL6] [ACSELL6] logic_out
ABRIDGECSELL7 [DCSEL7] [ACSELL7] logic_out
ABRIDGECSELL8 [DCSEL8] [ACSELL8] logic_out
ABRIDGECSELL9 [DCSEL9] [ACSELL9] logic_out
ABRIDGECSELL10 [DCSEL10] [ACSELL10] logic_out
ABRIDGECSELL11 [DCSEL11] [ACSELL11] logic_out
ABRIDGECSELL12 [DCSEL12] [ACSELL12] logic_out
ABRIDGECSELL13 [DCSEL13] [ACSELL13] logic_out
ABRIDGECSELL14 [DCSEL14] [ACSELL14] logic_out
ABRIDGECSELL15 [DCSEL15] [ACSELL15] logic_out
ABRIDGERSELL0 [DRSEL0] [ARSELL0] logic_out
ABRIDGERSELL1 [DRSEL1] [ARSELL1] logic_out
ABRIDGERSELL2 [DRSEL2] [ARSELL2] logic_out
ABRIDGERSELL3 [DRSEL3] [ARSELL3] logic_out
ABRIDGEENDL [DEND] [AENDL] logic_out
ABRIDGEPTRL0 [DPTR0] [APTRL0] logic_out
ABRIDGEPTRL1 [DPTR1] [APTRL1] logic_out
ABRIDGEPTRL2 [DPTR2] [APTRL2] logic_out
ABRIDGEPTRL3 [DPTR3] [APTRL3] logic_out
XBUFWEL0 WEL0 AWEL0 VDDD VSSD sg13g2_buf_1
XBUFWEL1 WEL1 AWEL1 VDDD VSSD sg13g2_buf_1
XBUFWEL2 WEL2 AWEL2 VDDD VSSD sg13g2_buf_1
XBUFWEL3 WEL3 AWEL3 VDDD VSSD sg13g2_buf_1
XBUFWEL4 WEL4 AWEL4 VDDD VSSD sg13g2_buf_1
XBUFWEL5 WEL5 AWEL5 VDDD VSSD sg13g2_buf_1
XBUFWEL6 WEL6 AWEL6 VDDD VSSD sg13g2_buf_1
XBUFWEL7 WEL7 AWEL7 VDDD VSSD sg13g2_buf_1
XBUFWEL8 WEL8 AWEL8 VDDD VSSD sg13g2_buf_1
XBUFWEL9 WEL9 AWEL9 VDDD VSSD sg13g2_buf_1
XBUFWEL10 WEL10 AWEL10 VDDD VSSD sg13g2_buf_1
XBUFWEL11 WEL11 AWEL11 VDDD VSSD sg13g2_buf_1
XBUFWEL12 WEL12 AWEL12 VDDD VSSD sg13g2_buf_1
XBUFWEL13 WEL13 AWEL13 VDDD VSSD sg13g2_buf_1
XBUFWEL14 WEL14 AWEL14 VDDD VSSD sg13g2_buf_1
XBUFWEL15 WEL15 AWEL15 VDDD VSSD sg13g2_buf_1
XBUFCSELL0 CSELL0 ACSELL0 VDDD VSSD sg13g2_buf_1
XBUFCSELL1 CSELL1 ACSELL1 VDDD VSSD sg13g2_buf_1
XBUFCSELL2 CSELL2 ACSELL2 VDDD VSSD sg13g2_buf_1
XBUFCSELL3 CSELL3 ACSELL3 VDDD VSSD sg13g2_buf_1
XBUFCSELL4 CSELL4 ACSELL4 VDDD VSSD sg13g2_buf_1
XBUFCSELL5 CSELL5 ACSELL5 VDDD VSSD sg13g2_buf_1
XBUFCSELL6 CSELL6 ACSELL6 VDDD VSSD sg13g2_buf_1
XBUFCSELL7 CSELL7 ACSELL7 VDDD VSSD sg13g2_buf_1
XBUFCSELL8 CSELL8 ACSELL8 VDDD VSSD sg13g2_buf_1
XBUFCSELL9 CSELL9 ACSELL9 VDDD VSSD sg13g2_buf_1
XBUFCSELL10 CSELL10 ACSELL10 VDDD VSSD sg13g2_buf_1
XBUFCSELL11 CSELL11 ACSELL11 VDDD VSSD sg13g2_buf_1
XBUFCSELL12 CSELL12 ACSELL12 VDDD VSSD sg13g2_buf_1
XBUFCSELL13 CSELL13 ACSELL13 VDDD VSSD sg13g2_buf_1
XBUFCSELL14 CSELL14 ACSELL14 VDDD VSSD sg13g2_buf_1
XBUFCSELL15 CSELL15 ACSELL15 VDDD VSSD sg13g2_buf_1
XBUFRSELL0 RSELL0 ARSELL0 VDDD VSSD sg13g2_buf_1
XBUFRSELL1 RSELL1 ARSELL1 VDDD VSSD sg13g2_buf_1
XBUFRSELL2 RSELL2 ARSELL2 VDDD VSSD sg13g2_buf_1
XBUFRSELL3 RSELL3 ARSELL3 VDDD VSSD sg13g2_buf_1
XBUFENDL ENDL AENDL VDDD VSSD sg13g2_buf_1
XBUFPTRL0 PTRL0 APTRL0 VDDD VSSD sg13g2_buf_1
XBUFPTRL1 PTRL1 APTRL1 VDDD VSSD sg13g2_buf_1
XBUFPTRL2 PTRL2 APTRL2 VDDD VSSD sg13g2_buf_1
XBUFPTRL3 PTRL3 APTRL3 VDDD VSSD sg13g2_buf_1
.ends sequencer_logic
