* ======================================================================================================================
* elmva_bias.sp: delta-VBE bias cell, start-up, VICM and control references
* ======================================================================================================================
.subckt elmva_bias VCC VD VEE INP INN VBN VCREF VCLMP ENH ENL

* ---- delta-VBE current cell ------------------------------------------------------------------------------------------
* IU0 = VT ln 8 / R_W: 24.7 uA in R_W at 27 C (VT +0.33 %/K, rsil +0.31 %/K); 0.61 mA from VCC in all.
* MN1 and MN2 hold both collectors one VBE above VEE: every npn13G2 here at VCE 0.55-0.86 V whatever the supply.
XM1     G     PG    VCC VCC sg13_hv_pmos w=8u   l=2u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; mirror unit, 25 uA at VSG 1.32 V; l=2u for matching
XM2     PG    PG    VCC VCC sg13_hv_pmos w=8u   l=2u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; mirror diode, Q2 branch; PG feeds every pmos unit
XMN1    G     G     B   VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; diode: G = VBE + VGS(25 uA), cascode bias
XMN2    PG    G     C2  VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; cascode as MN1: C2 at VBE(Q1), supply off Q2
* Q1 and Q2 as 8 and 64 repeated units (10 % area sigma a unit): IU0, and with it the trim DAC's step, spreads
* 2.4 % sigma instead of 6 % (finding R8). Layout: one 6 x 12 array, Q1's eight units the centre 2 x 4 block
* (rows 3-4, columns 5-8), Q2's 64 around them, both centroids at the array's centre; a ring of dummies outside.
XQ1_1   B     B     VEE VEE npn13G2      Nx=1                                                    ; Q1 unit 1 of 8: 3.1 uA each, diode, VCE 0.70 V (0.62-0.78 V)
XQ1_2   B     B     VEE VEE npn13G2      Nx=1                                                    ; Q1 unit 2 of 8
XQ1_3   B     B     VEE VEE npn13G2      Nx=1                                                    ; Q1 unit 3 of 8
XQ1_4   B     B     VEE VEE npn13G2      Nx=1                                                    ; Q1 unit 4 of 8
XQ1_5   B     B     VEE VEE npn13G2      Nx=1                                                    ; Q1 unit 5 of 8
XQ1_6   B     B     VEE VEE npn13G2      Nx=1                                                    ; Q1 unit 6 of 8
XQ1_7   B     B     VEE VEE npn13G2      Nx=1                                                    ; Q1 unit 7 of 8
XQ1_8   B     B     VEE VEE npn13G2      Nx=1                                                    ; Q1 unit 8 of 8
XQ2_1   C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 1 of 64: 0.39 uA each, density 1/8 of Q1's: ln 8 = 2.08; VCE 0.64 V (0.55-0.74 V)
XQ2_2   C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 2 of 64
XQ2_3   C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 3 of 64
XQ2_4   C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 4 of 64
XQ2_5   C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 5 of 64
XQ2_6   C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 6 of 64
XQ2_7   C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 7 of 64
XQ2_8   C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 8 of 64
XQ2_9   C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 9 of 64
XQ2_10  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 10 of 64
XQ2_11  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 11 of 64
XQ2_12  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 12 of 64
XQ2_13  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 13 of 64
XQ2_14  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 14 of 64
XQ2_15  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 15 of 64
XQ2_16  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 16 of 64
XQ2_17  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 17 of 64
XQ2_18  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 18 of 64
XQ2_19  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 19 of 64
XQ2_20  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 20 of 64
XQ2_21  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 21 of 64
XQ2_22  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 22 of 64
XQ2_23  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 23 of 64
XQ2_24  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 24 of 64
XQ2_25  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 25 of 64
XQ2_26  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 26 of 64
XQ2_27  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 27 of 64
XQ2_28  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 28 of 64
XQ2_29  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 29 of 64
XQ2_30  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 30 of 64
XQ2_31  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 31 of 64
XQ2_32  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 32 of 64
XQ2_33  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 33 of 64
XQ2_34  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 34 of 64
XQ2_35  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 35 of 64
XQ2_36  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 36 of 64
XQ2_37  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 37 of 64
XQ2_38  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 38 of 64
XQ2_39  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 39 of 64
XQ2_40  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 40 of 64
XQ2_41  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 41 of 64
XQ2_42  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 42 of 64
XQ2_43  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 43 of 64
XQ2_44  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 44 of 64
XQ2_45  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 45 of 64
XQ2_46  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 46 of 64
XQ2_47  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 47 of 64
XQ2_48  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 48 of 64
XQ2_49  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 49 of 64
XQ2_50  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 50 of 64
XQ2_51  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 51 of 64
XQ2_52  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 52 of 64
XQ2_53  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 53 of 64
XQ2_54  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 54 of 64
XQ2_55  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 55 of 64
XQ2_56  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 56 of 64
XQ2_57  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 57 of 64
XQ2_58  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 58 of 64
XQ2_59  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 59 of 64
XQ2_60  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 60 of 64
XQ2_61  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 61 of 64
XQ2_62  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 62 of 64
XQ2_63  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 63 of 64
XQ2_64  C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 64 of 64
* R_W as drawn: ten strips in series, each with its two contact heads (9 ohm): the resistance of one 319.7 um strip
XRW_1   E2    RW1   VEE     rsil         w=1u l=30.8u                                            ; R_W 2.22 kohm: 55 mV (VT ln 8 = 53.8 mV, the model's nf 1.018, base current) for 24.7 uA; rsil like every load
XRW_2   RW1   RW2   VEE     rsil         w=1u l=30.8u
XRW_3   RW2   RW3   VEE     rsil         w=1u l=30.8u
XRW_4   RW3   RW4   VEE     rsil         w=1u l=30.8u
XRW_5   RW4   RW5   VEE     rsil         w=1u l=30.8u
XRW_6   RW5   RW6   VEE     rsil         w=1u l=30.8u
XRW_7   RW6   RW7   VEE     rsil         w=1u l=30.8u
XRW_8   RW7   RW8   VEE     rsil         w=1u l=30.8u
XRW_9   RW8   RW9   VEE     rsil         w=1u l=30.8u
XRW_10  RW9   VEE   VEE     rsil         w=1u l=30.8u                                            ; strip 10 of 10

* ---- start-up --------------------------------------------------------------------------------------------------------
* While VBN is low MPU lifts S and MS kicks G; past VBN 0.6 V MSN overrides MPU and MS is cut off (VGS -2 V).
XMPU    S     ENL   VCC VCC sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  ; weak pull-up, 0.9-1.4 uA over 3.0-3.6 V (the static cost); gate ENL: off in power-down
XMSN    S     VBN   VEE VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; sense, a VBN unit: 20 x the pull-up, S at 8 mV running
XMS     VCC   S     G   VEE sg13_hv_nmos w=0.5u l=2u  ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  ; injector, narrow: kick near IU0, no overshoot

* ---- power-down: ENL high holds the cell at its zero-current point; at EN rising it starts again through MPU -----------
XMOP    PG    ENH   VCC VCC sg13_hv_pmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; PG at VCC: every pmos unit off (M1-M3, MA, MP1)
XMOG    G     ENL   VEE VEE sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode gate at VEE: Q1/Q2 without current
XMOS    S     ENL   VEE VEE sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; start-up node at VEE: MS off, so the kick comes only from MPU after EN rises
XMOV    VBN   ENL   VEE VEE sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; VBN at VEE: every sink off (range, buffer, control block, DAC, VICM)

* ---- VBN reference ---------------------------------------------------------------------------------------------------
XM3     VBN   PG    VCC VCC sg13_hv_pmos w=8u   l=2u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; IU0 into the reference diode
XMB     VBN   VBN   VEE VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; the VBN reference diode, VGS 1.106 V

* ---- VICM and input bias ---------------------------------------------------------------------------------------------
* VICM = VD - VBE(QV) - 16 IU0 (R_MQS + R_P) = VCC - 1.40 V, within 0.1 V over -40..85 C (finding R4); VD: VCC through
* the header. Its source resistance R_MQS + R_P and the two 100 pF input couplings set the input common mode's settling
* after power-up: 0.54 us with 1.45 kohm at 0.4 mA, against 1.4 us with 5.8 kohm at 0.1 mA, which left the offset moving
* 0.1-0.2 mV at 10 us (finding R9).
* In power-down VD is at VEE and the keeper holds VICM near 0.58 VCC: MQS opens QV from VD and MQG ties its base to
* its emitter, so QV sits at the keeper's level with no junction reversed (npn13G2: 1.6 V either way).
XMQS1   VQ    ENL   VD  VCC sg13_hv_pmos w=10u  l=0.45u ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u ; QV switch unit 1 of 10: 52 ohm in all at VSG 3.3 V, 22 mV at 0.42 mA (R_P 52 ohm shorter)
XMQS2   VQ    ENL   VD  VCC sg13_hv_pmos w=10u  l=0.45u ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u ; w=100u in all: 21.6-22.2 mV over the three corners (bias bench)
XMQS3   VQ    ENL   VD  VCC sg13_hv_pmos w=10u  l=0.45u ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XMQS4   VQ    ENL   VD  VCC sg13_hv_pmos w=10u  l=0.45u ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XMQS5   VQ    ENL   VD  VCC sg13_hv_pmos w=10u  l=0.45u ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XMQS6   VQ    ENL   VD  VCC sg13_hv_pmos w=10u  l=0.45u ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XMQS7   VQ    ENL   VD  VCC sg13_hv_pmos w=10u  l=0.45u ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XMQS8   VQ    ENL   VD  VCC sg13_hv_pmos w=10u  l=0.45u ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XMQS9   VQ    ENL   VD  VCC sg13_hv_pmos w=10u  l=0.45u ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XMQS10  VQ    ENL   VD  VCC sg13_hv_pmos w=10u  l=0.45u ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u
XMQG    VQ    ENL   EV  VEE sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; QV base to emitter in power-down: carries junction leakage only
XQV1    VQ    VQ    EV  VEE npn13G2      Nx=1                                                    ; QV unit 1 of 4: diode from VQ (VD through MQS), 100 uA a unit, VBE 0.79 V
XQV2    VQ    VQ    EV  VEE npn13G2      Nx=1                                                    ; QV unit 2 of 4
XQV3    VQ    VQ    EV  VEE npn13G2      Nx=1                                                    ; QV unit 3 of 4
XQV4    VQ    VQ    EV  VEE npn13G2      Nx=1                                                    ; QV unit 4 of 4
* R_P as drawn: ten strips in series with their heads (4.5 ohm): the resistance of one 395.8 um strip
XRP_1   EV    RP1   VEE     rsil         w=2u l=38.41u                                           ; R_P 1.40 kohm, with MQS 1.45: 0.58 V PTAT against QV's falling VBE; w=2u for 0.4 mA
XRP_2   RP1   RP2   VEE     rsil         w=2u l=38.41u
XRP_3   RP2   RP3   VEE     rsil         w=2u l=38.41u
XRP_4   RP3   RP4   VEE     rsil         w=2u l=38.41u
XRP_5   RP4   RP5   VEE     rsil         w=2u l=38.41u
XRP_6   RP5   RP6   VEE     rsil         w=2u l=38.41u
XRP_7   RP6   RP7   VEE     rsil         w=2u l=38.41u
XRP_8   RP7   RP8   VEE     rsil         w=2u l=38.41u
XRP_9   RP8   RP9   VEE     rsil         w=2u l=38.41u
XRP_10  RP9   VICM  VEE     rsil         w=2u l=38.41u                                           ; strip 10 of 10
XMV1    VICM  VBN   VEE VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; VICM sink unit 1 of 16: 0.4 mA, 200 x the 2 uA base load
XMV2    VICM  VBN   VEE VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; VICM sink unit 2 of 16
XMV3    VICM  VBN   VEE VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; VICM sink unit 3 of 16
XMV4    VICM  VBN   VEE VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; VICM sink unit 4 of 16
XMV5    VICM  VBN   VEE VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; VICM sink unit 5 of 16
XMV6    VICM  VBN   VEE VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; VICM sink unit 6 of 16
XMV7    VICM  VBN   VEE VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; VICM sink unit 7 of 16
XMV8    VICM  VBN   VEE VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; VICM sink unit 8 of 16
XMV9    VICM  VBN   VEE VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; VICM sink unit 9 of 16
XMV10   VICM  VBN   VEE VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; VICM sink unit 10 of 16
XMV11   VICM  VBN   VEE VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; VICM sink unit 11 of 16
XMV12   VICM  VBN   VEE VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; VICM sink unit 12 of 16
XMV13   VICM  VBN   VEE VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; VICM sink unit 13 of 16
XMV14   VICM  VBN   VEE VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; VICM sink unit 14 of 16
XMV15   VICM  VBN   VEE VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; VICM sink unit 15 of 16
XMV16   VICM  VBN   VEE VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; VICM sink unit 16 of 16
* input resistors as drawn: two strips each with their heads: the resistance of one 19 um strip
XRINP_1 VICM  RIP1  VEE     rppd         w=2u l=9.365u                                           ; 2.5 kohm rppd: 5.0 kohm differential (4.5 kohm at bcs)
XRINP_2 RIP1  INP   VEE     rppd         w=2u l=9.365u                                           ; strip 2 of 2
XRINN_1 VICM  RIN1  VEE     rppd         w=2u l=9.365u                                           ; matches XRINP, side by side; w=2u for 1.5 % sheet sigma
XRINN_2 RIN1  INN   VEE     rppd         w=2u l=9.365u                                           ; strip 2 of 2

* ---- VICM keeper in power-down: QV off, a divider of 1.65 Mohm holds VICM near 0.58 VCC (1.9 V at 3.3 V, 2 uA) ------
* The 100 pF couplings then keep their charge: at EN rising VICM moves from 0.58 VCC to VCC - 1.40 V, 0.13 V at most.
XMKP    KT    ENH   VCC VCC sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; keeper top switch, on in power-down
* keeper divider as drawn: eight and ten strips with their heads: the resistance of strips of 256 and 347 um
XRKT_1  KT    RKT1  VEE     rhigh        w=0.5u l=31.905u                                        ; 0.70 Mohm rhigh: 1.4 V at 2 uA
XRKT_2  RKT1  RKT2  VEE     rhigh        w=0.5u l=31.905u
XRKT_3  RKT2  RKT3  VEE     rhigh        w=0.5u l=31.905u
XRKT_4  RKT3  RKT4  VEE     rhigh        w=0.5u l=31.905u
XRKT_5  RKT4  RKT5  VEE     rhigh        w=0.5u l=31.905u
XRKT_6  RKT5  RKT6  VEE     rhigh        w=0.5u l=31.905u
XRKT_7  RKT6  RKT7  VEE     rhigh        w=0.5u l=31.905u
XRKT_8  RKT7  VICM  VEE     rhigh        w=0.5u l=31.905u                                        ; strip 8 of 8
XRKB_1  VICM  RKB1  VEE     rhigh        w=0.5u l=34.605u                                        ; 0.95 Mohm rhigh: 1.9 V at 2 uA
XRKB_2  RKB1  RKB2  VEE     rhigh        w=0.5u l=34.605u
XRKB_3  RKB2  RKB3  VEE     rhigh        w=0.5u l=34.605u
XRKB_4  RKB3  RKB4  VEE     rhigh        w=0.5u l=34.605u
XRKB_5  RKB4  RKB5  VEE     rhigh        w=0.5u l=34.605u
XRKB_6  RKB5  RKB6  VEE     rhigh        w=0.5u l=34.605u
XRKB_7  RKB6  RKB7  VEE     rhigh        w=0.5u l=34.605u
XRKB_8  RKB7  RKB8  VEE     rhigh        w=0.5u l=34.605u
XRKB_9  RKB8  RKB9  VEE     rhigh        w=0.5u l=34.605u
XRKB_10 RKB9  KB    VEE     rhigh        w=0.5u l=34.605u                                        ; strip 10 of 10
XMKN    KB    ENL   VEE VEE sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; keeper bottom switch, on in power-down: no load on VICM while running

* ---- VCREF and VCLMP -------------------------------------------------------------------------------------------------
* VCLMP = R_B / (R_T + R_B) x (VBE(QA) + IU0 R_T): a bandgap sum scaled to 0.2 V; VCREF 15 mV lower.
* At tt: VCREF 0.1856 V, VCLMP 0.2006 V, flat to +-0.6 mV over -40..85 C.
XMA1    A     PG    VCC VCC sg13_hv_pmos w=8u   l=2u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; MA unit 1 of 4: 100 uA into A
XMA2    A     PG    VCC VCC sg13_hv_pmos w=8u   l=2u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; MA unit 2 of 4: R_T takes 62 uA (85 uA at -40 C)
XMA3    A     PG    VCC VCC sg13_hv_pmos w=8u   l=2u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; MA unit 3 of 4
XMA4    A     PG    VCC VCC sg13_hv_pmos w=8u   l=2u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; MA unit 4 of 4
XQA     A     A     VEE VEE npn13G2      Nx=1                                                    ; VBE source, 15-55 uA over -40..85 C, VCE 0.76 V
XMP1    VCLMP PG    VCC VCC sg13_hv_pmos w=8u   l=2u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; IU0 into the tap: PTAT term IU0 R_T 0.24 V
* R_T as drawn: forty strips in series with their heads: the resistance of one 1300 um strip
XRT_1   A     RT1   VEE     rsil         w=1u l=31.235u                                          ; R_T 9.0 kohm (a meander): sets the PTAT share
XRT_2   RT1   RT2   VEE     rsil         w=1u l=31.235u
XRT_3   RT2   RT3   VEE     rsil         w=1u l=31.235u
XRT_4   RT3   RT4   VEE     rsil         w=1u l=31.235u
XRT_5   RT4   RT5   VEE     rsil         w=1u l=31.235u
XRT_6   RT5   RT6   VEE     rsil         w=1u l=31.235u
XRT_7   RT6   RT7   VEE     rsil         w=1u l=31.235u
XRT_8   RT7   RT8   VEE     rsil         w=1u l=31.235u
XRT_9   RT8   RT9   VEE     rsil         w=1u l=31.235u
XRT_10  RT9   RT10  VEE     rsil         w=1u l=31.235u
XRT_11  RT10  RT11  VEE     rsil         w=1u l=31.235u
XRT_12  RT11  RT12  VEE     rsil         w=1u l=31.235u
XRT_13  RT12  RT13  VEE     rsil         w=1u l=31.235u
XRT_14  RT13  RT14  VEE     rsil         w=1u l=31.235u
XRT_15  RT14  RT15  VEE     rsil         w=1u l=31.235u
XRT_16  RT15  RT16  VEE     rsil         w=1u l=31.235u
XRT_17  RT16  RT17  VEE     rsil         w=1u l=31.235u
XRT_18  RT17  RT18  VEE     rsil         w=1u l=31.235u
XRT_19  RT18  RT19  VEE     rsil         w=1u l=31.235u
XRT_20  RT19  RT20  VEE     rsil         w=1u l=31.235u
XRT_21  RT20  RT21  VEE     rsil         w=1u l=31.235u
XRT_22  RT21  RT22  VEE     rsil         w=1u l=31.235u
XRT_23  RT22  RT23  VEE     rsil         w=1u l=31.235u
XRT_24  RT23  RT24  VEE     rsil         w=1u l=31.235u
XRT_25  RT24  RT25  VEE     rsil         w=1u l=31.235u
XRT_26  RT25  RT26  VEE     rsil         w=1u l=31.235u
XRT_27  RT26  RT27  VEE     rsil         w=1u l=31.235u
XRT_28  RT27  RT28  VEE     rsil         w=1u l=31.235u
XRT_29  RT28  RT29  VEE     rsil         w=1u l=31.235u
XRT_30  RT29  RT30  VEE     rsil         w=1u l=31.235u
XRT_31  RT30  RT31  VEE     rsil         w=1u l=31.235u
XRT_32  RT31  RT32  VEE     rsil         w=1u l=31.235u
XRT_33  RT32  RT33  VEE     rsil         w=1u l=31.235u
XRT_34  RT33  RT34  VEE     rsil         w=1u l=31.235u
XRT_35  RT34  RT35  VEE     rsil         w=1u l=31.235u
XRT_36  RT35  RT36  VEE     rsil         w=1u l=31.235u
XRT_37  RT36  RT37  VEE     rsil         w=1u l=31.235u
XRT_38  RT37  RT38  VEE     rsil         w=1u l=31.235u
XRT_39  RT38  RT39  VEE     rsil         w=1u l=31.235u
XRT_40  RT39  VCLMP VEE     rsil         w=1u l=31.235u                                          ; strip 40 of 40
* R_B as drawn: two and ten strips in series with their heads: the resistance of strips of 23.5 and 306.2 um
XRB2_1  VCLMP RC1   VEE     rsil         w=1u l=11.1u                                            ; 172 ohm of R_B: VCLMP - VCREF = 15 mV
XRB2_2  RC1   VCREF VEE     rsil         w=1u l=11.1u                                            ; strip 2 of 2
XRB1_1  VCREF RB1   VEE     rsil         w=1u l=29.45u                                           ; 2.13 kohm of R_B: VCREF 0.185 V; R_B 2.30 kohm, 87 uA
XRB1_2  RB1   RB2   VEE     rsil         w=1u l=29.45u
XRB1_3  RB2   RB3   VEE     rsil         w=1u l=29.45u
XRB1_4  RB3   RB4   VEE     rsil         w=1u l=29.45u
XRB1_5  RB4   RB5   VEE     rsil         w=1u l=29.45u
XRB1_6  RB5   RB6   VEE     rsil         w=1u l=29.45u
XRB1_7  RB6   RB7   VEE     rsil         w=1u l=29.45u
XRB1_8  RB7   RB8   VEE     rsil         w=1u l=29.45u
XRB1_9  RB8   RB9   VEE     rsil         w=1u l=29.45u
XRB1_10 RB9   VEE   VEE     rsil         w=1u l=29.45u                                           ; strip 10 of 10

* ---- dummy ring of the delta-VBE array -------------------------------------------------------------------------------
* 40 units round Q1/Q2's 6 x 12 array (layout), each a diode on DM as the core's: 0.12 uA a unit keeps it off the
* model's zero-bias point (every terminal on VEE lost operating points in the core). The bleed is off in power-down.
* bleed as drawn: four strips with their heads: the resistance of one 183 um strip
XRDM_1  VD    RDM1  VEE     rhigh        w=0.5u l=45.67u                                         ; bleed 0.54 Mohm rhigh: 5.0 uA at 3.3 V into 40 dummies, DM 0.61 V
XRDM_2  RDM1  RDM2  VEE     rhigh        w=0.5u l=45.67u
XRDM_3  RDM2  RDM3  VEE     rhigh        w=0.5u l=45.67u
XRDM_4  RDM3  DM    VEE     rhigh        w=0.5u l=45.67u                                         ; strip 4 of 4
XQD_1   DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 1 of 40
XQD_2   DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 2 of 40
XQD_3   DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 3 of 40
XQD_4   DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 4 of 40
XQD_5   DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 5 of 40
XQD_6   DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 6 of 40
XQD_7   DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 7 of 40
XQD_8   DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 8 of 40
XQD_9   DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 9 of 40
XQD_10  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 10 of 40
XQD_11  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 11 of 40
XQD_12  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 12 of 40
XQD_13  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 13 of 40
XQD_14  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 14 of 40
XQD_15  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 15 of 40
XQD_16  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 16 of 40
XQD_17  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 17 of 40
XQD_18  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 18 of 40
XQD_19  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 19 of 40
XQD_20  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 20 of 40
XQD_21  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 21 of 40
XQD_22  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 22 of 40
XQD_23  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 23 of 40
XQD_24  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 24 of 40
XQD_25  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 25 of 40
XQD_26  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 26 of 40
XQD_27  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 27 of 40
XQD_28  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 28 of 40
XQD_29  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 29 of 40
XQD_30  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 30 of 40
XQD_31  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 31 of 40
XQD_32  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 32 of 40
XQD_33  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 33 of 40
XQD_34  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 34 of 40
XQD_35  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 35 of 40
XQD_36  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 36 of 40
XQD_37  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 37 of 40
XQD_38  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 38 of 40
XQD_39  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 39 of 40
XQD_40  DM    DM    VEE VEE npn13G2      Nx=1                                                    ; dummy 40 of 40

* ---- wire loads: the estimates (cparasitic) are gone, the extraction gives them (LVS takes them for ideal elements) --
.ends elmva_bias
