* ======================================================================================================================
* elmva_bias.sp: delta-VBE bias cell, start-up, VICM and control references
* ======================================================================================================================
.subckt elmva_bias VCC VD VEE INP INN VBN VCREF VCLMP ENH ENL

* ---- delta-VBE current cell ------------------------------------------------------------------------------------------
* IU0 = VT ln 8 / R_W = 25.0 uA at 27 C (VT +0.33 %/K, rsil +0.31 %/K); 0.61 mA from VCC in all.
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
XRW     E2    VEE   VEE     rsil         w=1u l=319.7u                                           ; R_W 2.23 kohm: 55 mV (VT ln 8 = 53.8 mV, the model's nf 1.018, base current) for 25.0 uA; rsil like every load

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
* VICM = VD - VBE(QV) - 16 IU0 R_P = VCC - 1.40 V, within 0.1 V over -40..85 C (finding R4); VD: VCC through the
* header. Its source resistance R_P and the two 100 pF input couplings set the input common mode's settling after
* power-up: 0.54 us with 1.45 kohm at 0.4 mA, against 1.4 us with 5.8 kohm at 0.1 mA, which left the offset moving
* 0.1-0.2 mV at 10 us (finding R9).
XQV1    VD    VD    EV  VEE npn13G2      Nx=1                                                    ; QV unit 1 of 4: diode from VD (VCC through the header), 100 uA a unit, VBE 0.79 V
XQV2    VD    VD    EV  VEE npn13G2      Nx=1                                                    ; QV unit 2 of 4
XQV3    VD    VD    EV  VEE npn13G2      Nx=1                                                    ; QV unit 3 of 4
XQV4    VD    VD    EV  VEE npn13G2      Nx=1                                                    ; QV unit 4 of 4
XRP     EV    VICM  VEE     rsil         w=2u l=410.5u                                           ; R_P 1.45 kohm: 0.58 V PTAT against QV's falling VBE; w=2u for 0.4 mA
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
XRINP   VICM  INP   VEE     rppd         w=2u l=19u                                              ; 2.5 kohm rppd: 5.0 kohm differential (4.5 kohm at bcs)
XRINN   VICM  INN   VEE     rppd         w=2u l=19u                                              ; matches XRINP, side by side; w=2u for 1.5 % sheet sigma

* ---- VICM keeper in power-down: QV off, a divider of 1.65 Mohm holds VICM near 0.58 VCC (1.9 V at 3.3 V, 2 uA) ------
* The 100 pF couplings then keep their charge: at EN rising VICM moves from 0.58 VCC to VCC - 1.40 V, 0.13 V at most.
XMKP    KT    ENH   VCC VCC sg13_hv_pmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; keeper top switch, on in power-down
XRKT    KT    VICM  VEE     rhigh        w=0.5u l=256u                                           ; 0.70 Mohm rhigh: 1.4 V at 2 uA
XRKB    VICM  KB    VEE     rhigh        w=0.5u l=347u                                           ; 0.95 Mohm rhigh: 1.9 V at 2 uA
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
XRT     A     VCLMP VEE     rsil         w=1u l=1300u                                            ; R_T 9.0 kohm (a meander): sets the PTAT share
XRB2    VCLMP VCREF VEE     rsil         w=1u l=23.5u                                            ; 172 ohm of R_B: VCLMP - VCREF = 15 mV
XRB1    VCREF VEE   VEE     rsil         w=1u l=306.2u                                           ; 2.13 kohm of R_B: VCREF 0.185 V; R_B 2.30 kohm, 87 uA

* ---- dummy ring of the delta-VBE array -------------------------------------------------------------------------------
* 40 units round Q1/Q2's 6 x 12 array (layout), each a diode on DM as the core's: 0.13 uA a unit keeps it off the
* model's zero-bias point (every terminal on VEE lost operating points in the core). The bleed is off in power-down.
XRDM    VD    DM    VEE     rhigh        w=0.5u l=183u                                           ; bleed 0.5 Mohm rhigh: 5.1 uA at 3.3 V into 40 dummies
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
