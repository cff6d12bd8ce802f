* ======================================================================================================================
* fixture.inc: the amplifier on its board, shared by the benches
* ======================================================================================================================

* ---- device under test -----------------------------------------------------------------------------------------------
* The deck defines VCC, VDDD, the IF at SP/SN, VCTL_S, RANGE_S, TS_S, TM3_S..TM0_S, EN_S and ccpl.
XDUT   VCC VDDD 0 INP INN OUTP OUTN VCTL RANGE TS TM3 TM2 TM1 TM0 EN elmva

* ---- IF source: 100 ohm differential, noiseless (the rows exclude source noise), AC-coupled --------------------------
RSP    SP      AP    50 noisy=0
RSN    SN      AN    50 noisy=0
CCP    AP      INP   {ccpl}
CCN    AN      INN   {ccpl}

* ---- loads: 2 kohm and 0.5 pF on each output -------------------------------------------------------------------------
RLP    OUTP    0     2k
RLN    OUTN    0     2k
CLP    OUTP    0     0.5p
CLN    OUTN    0     0.5p

* ---- control and logic pins, through their drivers' output resistance ------------------------------------------------
RCTL   VCTL_S  VCTL  100
RRANGE RANGE_S RANGE 50
RTS    TS_S    TS    50
RTM3   TM3_S   TM3   50
RTM2   TM2_S   TM2   50
RTM1   TM1_S   TM1   50
RTM0   TM0_S   TM0   50
REN    EN_S    EN    50
