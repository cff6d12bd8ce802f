* ELMVA bench fixture: the amplifier on its board, shared by the benches.
* The deck defines the supplies VCC and VDDD and the sources at SP/SN (IF), VCTL_S, RANGE_S, TS_S, TM3_S..TM0_S,
* and the parameter ccpl (coupling capacitor). The IF source is 100 ohm differential (two 50 ohm, noiseless,
* since the rows exclude source noise), AC-coupled to the self-biased inputs; each output is loaded by 2 kohm and
* 0.5 pF to VEE; the control and logic pins are driven through the output resistance of their drivers.
XDUT VCC VDDD 0 INP INN OUTP OUTN VCTL RANGE TS TM3 TM2 TM1 TM0 elmva
RSP SP AP 50 noisy=0
RSN SN AN 50 noisy=0
CCP AP INP {ccpl}
CCN AN INN {ccpl}
RLP OUTP 0 2k
RLN OUTN 0 2k
CLP OUTP 0 0.5p
CLN OUTN 0 0.5p
RCTL VCTL_S VCTL 100
RRANGE RANGE_S RANGE 50
RTS TS_S TS 50
RTM3 TM3_S TM3 50
RTM2 TM2_S TM2 50
RTM1 TM1_S TM1 50
RTM0 TM0_S TM0 50
