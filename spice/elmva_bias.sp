* elmva_bias: bias of the ELMVA amplifier: a self-biased delta-VBE current cell with start-up, the shared
* gate bias VBN, the input common-mode level VICM with the two input bias resistors, and the flat
* references VCREF and VCLMP of the gain-control law.
*
* Pins: VCC (3.0-3.6 V), VEE (0 V, substrate), INP, INN (out: VICM through 2.5 kohm each, to the input bases),
*       VBN (out: VGS of a w=4u l=2u sg13_hv_nmos at IU0, about 1.1 V, gates only),
*       VCREF (out: 0.185 V flat, gates only), VCLMP (out: VCREF + 15 mV, gates only).
* Operating point at tt, 3.3 V, 27 C: IU0 = 25.0 uA (VT ln 8 / 2.25 kohm rsil: VT +0.33 %/K against rsil
*       +0.31 %/K leaves +0.04 %/K), VBN 1.106 V, VICM = VCC - 1.40 V, VCREF 0.1856 V, VCLMP 0.2006 V,
*       0.31 mA from VCC.
*
* Current cell: Q1 (1 unit) and Q2 (8 units) share a base; the pmos mirror M1/M2 forces equal collector
* currents, so I R_W = VT ln 8 (56 mV with the model's nf = 1.018). MN1 (diode) and MN2 hold both
* collectors one VBE above VEE, so every npn13G2 here sits at VCE of about 0.6-0.86 V whatever the supply;
* the hv devices take the rest.
* VCREF: QA carries what MA leaves after the divider R_T, R_B; the divider tap VCLMP is
*       V = R_B/(R_T+R_B) * (VBE(QA) + IU0 R_T),
* a VBE plus a PTAT voltage (IU0 R_T = VT ln 8 R_T/R_W, all rsil) scaled down to 0.2 V: a bandgap sum,
* flat because IU0 R_T rises as fast as VBE(QA) falls (about 0.8 mV/K at the QA current). VCREF is a tap
* 15 mV lower on the same string.
* VICM: QV (diode from VCC) plus the PTAT drop of 4 IU0 on R_P: 0.79 V + 0.58 V, within 0.1 V of VCC - 1.4 V over
* -40..85 C; 0.4 V lower than the first circuit's, so that the input pair keeps VCE at the 2 Vpp absolute maximum.
.subckt elmva_bias VCC VEE INP INN VBN VCREF VCLMP

* ---- delta-VBE current cell -------------------------------------------------------------------------
XM1   G  PG VCC VCC sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; mirror unit, 25 uA at VSG 1.32 V; l=2u for matching and output resistance
XM2   PG PG VCC VCC sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; mirror diode on the Q2 branch, PG feeds every pmos unit
XMN1  G  G  B   VEE sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; diode, G = VBE + VGS(25 uA): cascode bias for MN2
XMN2  PG G  C2  VEE sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; cascode, same size as MN1: C2 sits at VBE(Q1), takes the supply off Q2
XQ1   B  B  VEE VEE npn13G2 Nx=1  ; 1 unit at 25 uA, diode (VCE = VBE 0.75 V)
XQ2a  C2 B  E2  VEE npn13G2 Nx=1  ; Q2: 8 units at 3.1 uA each, ln 8 = 2.08; VCE 0.70 V
XQ2b  C2 B  E2  VEE npn13G2 Nx=1  ; Q2 unit 2 of 8
XQ2c  C2 B  E2  VEE npn13G2 Nx=1  ; Q2 unit 3 of 8
XQ2d  C2 B  E2  VEE npn13G2 Nx=1  ; Q2 unit 4 of 8
XQ2e  C2 B  E2  VEE npn13G2 Nx=1  ; Q2 unit 5 of 8
XQ2f  C2 B  E2  VEE npn13G2 Nx=1  ; Q2 unit 6 of 8
XQ2g  C2 B  E2  VEE npn13G2 Nx=1  ; Q2 unit 7 of 8
XQ2h  C2 B  E2  VEE npn13G2 Nx=1  ; Q2 unit 8 of 8
XRW   E2 VEE VEE rsil w=1u l=323u ; R_W 2.25 kohm: 56 mV (VT ln 8 = 53.8 mV plus the nf and base-current terms) for IU0 = 25.0 uA at 27 C; rsil so VT/R_W and all rsil loads track

* ---- start-up ----------------------------------------------------------------------------------------
* While the cell is off VBN is low, MSN is off, MPU pulls S to VCC and MS pushes current into G: Q1 and
* then Q2 turn on and the mirror takes over. Once VBN passes about 0.6 V MSN (up to 25 uA) overrides MPU
* (1.1 uA), S falls to 8 mV and MS is cut off (VGS = -2 V). Static cost: the 1.1 uA of MPU.
XMPU  S  VEE VCC VCC sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up, 0.9-1.4 uA over 3.0-3.6 V
XMSN  S  VBN VEE VEE sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; sense, a VBN unit: 20x the pull-up once running
XMS   VCC S  G   VEE sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; injector, narrow so the kick stays near IU0 (no overshoot seen)

* ---- VBN reference ----------------------------------------------------------------------------------
XM3   VBN PG  VCC VCC sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; IU0 into the reference diode
XMB   VBN VBN VEE VEE sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; the contract's reference diode, VGS 1.106 V

* ---- VICM and input bias ----------------------------------------------------------------------------
XQV   VCC VCC EV VEE npn13G2 Nx=1   ; diode from VCC, 100 uA, VBE 0.79 V (VCE = VBE)
XRP   EV VICM VEE rsil w=1u l=830u  ; R_P 5.8 kohm: 4 IU0 R_P = 0.58 V PTAT against QV's falling VBE: VICM = VCC - 1.4 V (finding R4)
XMV1  VICM VBN VEE VEE sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4 VBN units: 100 uA, 50x the 2 uA base load (VDS 2.3 V)
XMV2  VICM VBN VEE VEE sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; VICM sink, unit 2 of 4
XMV3  VICM VBN VEE VEE sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; VICM sink, unit 3 of 4
XMV4  VICM VBN VEE VEE sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; VICM sink, unit 4 of 4
XRINP VICM INP VEE rppd w=2u l=19u  ; 2.5 kohm, rppd (+170 ppm/K); 2 x 2.5 kohm = 5.0 kohm differential (4.5 kohm at bcs)
XRINN VICM INN VEE rppd w=2u l=19u  ; matched to XRINP: same size, side by side; w=2u for 1.5 % rsh sigma over a larger area

* ---- VCREF and VCLMP --------------------------------------------------------------------------------
XMA1  A  PG VCC VCC sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; MA: 4 units, 100 uA into node A
XMA2  A  PG VCC VCC sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ;   R_T takes 62 uA (85 uA at -40 C), QA the rest
XMA3  A  PG VCC VCC sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; MA unit 3 of 4
XMA4  A  PG VCC VCC sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; MA unit 4 of 4
XQA   A  A  VEE VEE npn13G2 Nx=1  ; VBE source, 1 unit at about 15-55 uA over -40..85 C, VCE = VBE 0.76 V
XMP1  VCLMP PG VCC VCC sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; IU0 into the tap: the PTAT term IU0 R_T = 0.24 V
XRT   A  VCLMP VEE rsil w=1u l=1300u  ; R_T 9.0 kohm (a meander in layout), sets the PTAT share: VCREF flat to +-0.6 mV over -40..85 C
XRB2  VCLMP VCREF VEE rsil w=1u l=23.5u ; 172 ohm of R_B: the 15 mV step VCLMP - VCREF
XRB1  VCREF VEE VEE rsil w=1u l=306.2u  ; 2.13 kohm of R_B: VCREF 0.185 V; R_B 2.30 kohm, 87 uA
* ---- estimated wire loads (the kit's cparasitic, follows the corner) ---------------------------------
XCW_G   G   VEE cparasitic c=3f  ; cascode gate node, short
XCW_PG  PG  VEE cparasitic c=15f ; pmos mirror gate line to nine units
XCW_B   B   VEE cparasitic c=4f  ; Q1/Q2 bases
XCW_C2  C2  VEE cparasitic c=3f  ; Q2 collectors to the cascode
XCW_E2  E2  VEE cparasitic c=4f  ; Q2 emitters to R_W
XCW_S   S   VEE cparasitic c=2f  ; start-up node
XCW_VBN VBN VEE cparasitic c=30f ; VBN runs to every sink of the amplifier
XCW_EV  EV  VEE cparasitic c=2f  ; QV to R_P
XCW_VI  VICM VEE cparasitic c=5f ; VICM to the two input resistors
XCW_A   A   VEE cparasitic c=3f  ; QA, MA and R_T
XCW_VL  VCLMP VEE cparasitic c=8f ; VCLMP to the control block
XCW_VR  VCREF VEE cparasitic c=8f ; VCREF to the control block
.ends elmva_bias
