* ======================================================================================================================
* elmva_bias.sp: delta-VBE bias cell, start-up, VICM and control references
* ======================================================================================================================
.subckt elmva_bias VCC VEE INP INN VBN VCREF VCLMP

* ---- delta-VBE current cell ------------------------------------------------------------------------------------------
* IU0 = VT ln 8 / R_W = 25.0 uA at 27 C (VT +0.33 %/K, rsil +0.31 %/K); 0.31 mA from VCC in all.
* MN1 and MN2 hold both collectors one VBE above VEE: every npn13G2 here at VCE 0.6-0.86 V whatever the supply.
XM1     G     PG    VCC VCC sg13_hv_pmos w=8u   l=2u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; mirror unit, 25 uA at VSG 1.32 V; l=2u for matching
XM2     PG    PG    VCC VCC sg13_hv_pmos w=8u   l=2u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; mirror diode, Q2 branch; PG feeds every pmos unit
XMN1    G     G     B   VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; diode: G = VBE + VGS(25 uA), cascode bias
XMN2    PG    G     C2  VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; cascode as MN1: C2 at VBE(Q1), supply off Q2
XQ1     B     B     VEE VEE npn13G2      Nx=1                                                    ; Q1: 1 unit at 25 uA, diode, VCE 0.75 V
XQ2a    C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 1 of 8: 3.1 uA each, ln 8 = 2.08; VCE 0.70 V
XQ2b    C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 2 of 8
XQ2c    C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 3 of 8
XQ2d    C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 4 of 8
XQ2e    C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 5 of 8
XQ2f    C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 6 of 8
XQ2g    C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 7 of 8
XQ2h    C2    B     E2  VEE npn13G2      Nx=1                                                    ; Q2 unit 8 of 8
XRW     E2    VEE   VEE     rsil         w=1u l=323u                                             ; R_W 2.25 kohm: 56 mV (VT ln 8 = 53.8 mV, the model's nf 1.018, base current) for 25.0 uA; rsil like every load

* ---- start-up --------------------------------------------------------------------------------------------------------
* While VBN is low MPU lifts S and MS kicks G; past VBN 0.6 V MSN overrides MPU and MS is cut off (VGS -2 V).
XMPU    S     VEE   VCC VCC sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  ; weak pull-up, 0.9-1.4 uA over 3.0-3.6 V (the static cost)
XMSN    S     VBN   VEE VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; sense, a VBN unit: 20 x the pull-up, S at 8 mV running
XMS     VCC   S     G   VEE sg13_hv_nmos w=0.5u l=2u  ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  ; injector, narrow: kick near IU0, no overshoot

* ---- VBN reference ---------------------------------------------------------------------------------------------------
XM3     VBN   PG    VCC VCC sg13_hv_pmos w=8u   l=2u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; IU0 into the reference diode
XMB     VBN   VBN   VEE VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; the VBN reference diode, VGS 1.106 V

* ---- VICM and input bias ---------------------------------------------------------------------------------------------
* VICM = VCC - VBE(QV) - 4 IU0 R_P = VCC - 1.40 V, within 0.1 V over -40..85 C (finding R4).
XQV     VCC   VCC   EV  VEE npn13G2      Nx=1                                                    ; diode from VCC, 100 uA, VBE 0.79 V
XRP     EV    VICM  VEE     rsil         w=1u l=830u                                             ; R_P 5.8 kohm: 0.58 V PTAT against QV's falling VBE
XMV1    VICM  VBN   VEE VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; VICM sink unit 1 of 4: 100 uA, 50 x the 2 uA base load
XMV2    VICM  VBN   VEE VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; VICM sink unit 2 of 4
XMV3    VICM  VBN   VEE VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; VICM sink unit 3 of 4
XMV4    VICM  VBN   VEE VEE sg13_hv_nmos w=4u   l=2u  ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; VICM sink unit 4 of 4
XRINP   VICM  INP   VEE     rppd         w=2u l=19u                                              ; 2.5 kohm rppd: 5.0 kohm differential (4.5 kohm at bcs)
XRINN   VICM  INN   VEE     rppd         w=2u l=19u                                              ; matches XRINP, side by side; w=2u for 1.5 % sheet sigma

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

* ---- estimated wire loads (cparasitic, follows the corner) -----------------------------------------------------------
XCW_G   G     VEE           cparasitic   c=3f                                                    ; cascode gate
XCW_PG  PG    VEE           cparasitic   c=15f                                                   ; pmos gate line, nine units
XCW_B   B     VEE           cparasitic   c=4f                                                    ; Q1/Q2 bases
XCW_C2  C2    VEE           cparasitic   c=3f                                                    ; Q2 collectors
XCW_E2  E2    VEE           cparasitic   c=4f                                                    ; Q2 emitters to R_W
XCW_S   S     VEE           cparasitic   c=2f                                                    ; start-up node
XCW_VBN VBN   VEE           cparasitic   c=30f                                                   ; VBN to every sink of the amplifier
XCW_EV  EV    VEE           cparasitic   c=2f                                                    ; QV to R_P
XCW_VI  VICM  VEE           cparasitic   c=5f                                                    ; VICM to the input resistors
XCW_A   A     VEE           cparasitic   c=3f                                                    ; QA, MA and R_T
XCW_VL  VCLMP VEE           cparasitic   c=8f                                                    ; VCLMP to the control block
XCW_VR  VCREF VEE           cparasitic   c=8f                                                    ; VCREF to the control block
.ends elmva_bias
