* ======================================================================================================================
* elmva_buf.sp: load rail and emitter-follower outputs
* ======================================================================================================================
.subckt elmva_buf VCC VD IOP ION OUTP OUTN VBN ENH ENL VEE

* ---- rail source -----------------------------------------------------------------------------------------------------
* RT sits Vr below VCC so the quad's span W = RT - Equad stays near 1.45 V at every corner (finding F7).
* Schematic, maximum gain, no signal, tt | slow_cold | fast_hot: Vr 0.12 | 0.27 | 0.09 V, W 1.49 | 1.47 | 1.41 V.
XRREF    PG   NR  VEE      rppd         w=1u l=88u                                                  ; 23 kohm rppd (nearly flat): 100 | 76 | 131 uA, tracks the rail load 4.2 | 5.0 | 5.9 mA
XMPD     PG   PG  VCC  VCC sg13_hv_pmos w=150u  l=0.5u ng=3   as=36p   ad=36p   ps=201.4u pd=201.4u ; mirror diode, 3 fingers of 50 um like the source
XMPS     RT   PG  VCC  VCC sg13_hv_pmos w=9000u l=0.5u ng=180 as=1725p ad=1710p ps=9169u  pd=9068u  ; source 60:1, 6 mA (5.8 | 5.0 | 6.3 mA); low overdrive: 0.09 V across it in triode, hot
XRBL     BL   RT  VEE      rsil         w=1u l=700u                                                 ; 4.9 kohm bleed, 20-55 uA: RT at VCC before the mirror conducts; without it no operating point at fast_hot

* ---- power-down: the reference resistor and the bleed cut, PG at VCC ------------------------------------------------
XMRS     NR   ENH VEE  VEE sg13_hv_nmos w=20u   l=0.45u ng=2   as=4.4p  ad=3.4p  ps=26.2u  pd=13.7u  ; RREF's foot switch, about 60 ohm on: 0.03 % of 23 kohm
XMBS     BL   ENL VCC  VCC sg13_hv_pmos w=4u    l=0.45u ng=1   as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; bleed's head switch, about 0.4 kohm on against 4.9 kohm; cuts RT from VCC
XMPO     PG   ENH VCC  VCC sg13_hv_pmos w=8u    l=0.45u ng=1   as=2.72p ad=2.72p ps=16.68u pd=16.68u ; PG at VCC in power-down: the 60:1 source off; w=8u: with 2u the stability bench found no operating point at fast_hot
XMRE     ER   ENL VEE  VEE sg13_hv_nmos w=4u    l=0.45u ng=1   as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; replica's foot at VEE in power-down: with its sinks off only the lift's leakage would set ER, against QR1/QR2 reversed to VD

* ---- replica of the quad's emitter level, and the lift ---------------------------------------------------------------
* GR = VCC - 2 VBE(replica) + IL RLIFT; W = VSG(shunt) + IL RLIFT + (2 VBE + IX Rd - 2 VBE(replica)).
XQR1     VD   VD  R1   VEE npn13G2      Nx=1                                                        ; replica diode 1 (D1/D2 side, on VD like them), 25 uA against 20 uA a diode unit
XQR2     R1   R1  ER   VEE npn13G2      Nx=1                                                        ; replica diode 2 (quad side), 25 uA against 40 uA a quad unit
XMLD     LD   LD  VCC  VCC sg13_hv_pmos w=50u   l=0.5u ng=5   as=11p   ad=11p   ps=62.2u  pd=62.2u  ; lift mirror diode, 100 uA
XML1     LD   VBN VEE  VEE sg13_hv_nmos w=4u    l=2u   ng=1   as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; VBN unit 1 of 4, 25 uA
XML2     LD   VBN VEE  VEE sg13_hv_nmos w=4u    l=2u   ng=1   as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; VBN unit 2 of 4
XML3     LD   VBN VEE  VEE sg13_hv_nmos w=4u    l=2u   ng=1   as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; VBN unit 3 of 4
XML4     LD   VBN VEE  VEE sg13_hv_nmos w=4u    l=2u   ng=1   as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; VBN unit 4 of 4
XMPL     GR   LD  VCC  VCC sg13_hv_pmos w=50u   l=0.5u ng=5   as=11p   ad=11p   ps=62.2u  pd=62.2u  ; lift current IL 100 uA into GR
XRLIFT   GR   ER  VEE      rsil         w=1u l=720u                                                 ; 5.0 kohm rsil: IL RLIFT 0.51 V, PTAT (0.39 V cold, 0.61 V hot) against VSG(shunt)
XMK1     ER   VBN VEE  VEE sg13_hv_nmos w=4u    l=2u   ng=1   as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; replica sink unit 1 of 5: 25 uA replica + 100 uA lift
XMK2     ER   VBN VEE  VEE sg13_hv_nmos w=4u    l=2u   ng=1   as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; replica sink unit 2 of 5
XMK3     ER   VBN VEE  VEE sg13_hv_nmos w=4u    l=2u   ng=1   as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; replica sink unit 3 of 5
XMK4     ER   VBN VEE  VEE sg13_hv_nmos w=4u    l=2u   ng=1   as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; replica sink unit 4 of 5
XMK5     ER   VBN VEE  VEE sg13_hv_nmos w=4u    l=2u   ng=1   as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; replica sink unit 5 of 5

* ---- shunt: PMOS source follower, RT = GR + VSG ----------------------------------------------------------------------
* Hot the source runs out of excess and falls into triode: Vr is then its own drop. Shunt 0.75 | 0.80 | 0.37 mA.
XMSH     VEE  GR  RT   RT  sg13_hv_pmos w=320u  l=0.5u ng=32  as=63.8p ad=60.8p ps=352.8u pd=332.2u ; 0.4-0.8 mA at VSG 0.66-0.99 V; wide, so VSG moves little with the excess

* ---- load resistors --------------------------------------------------------------------------------------------------
* Both share RT: the rail's noise is common mode. Quad VCE at rest 0.73 | 0.89 | 0.50 V.
XRLP_1   RT   RP1  VEE      rsil         w=2u l=52.275u                                              ; RL+ 743 ohm in four segments as drawn: RL 2 IY = 1.5 V full scale (finding F6); rsil like RE, Rd, Rq and R_W
XRLP_2   RP1  RP2  VEE      rsil         w=2u l=52.275u                                              ; RL+ segment 2 of 4; four ends' 4.5 ohm each: 209.1 um for the 213 um of one strip
XRLP_3   RP2  RP3  VEE      rsil         w=2u l=52.275u                                              ; RL+ segment 3 of 4
XRLP_4   RP3  IOP  VEE      rsil         w=2u l=52.275u                                              ; RL+ segment 4 of 4
XRLN_1   RT   RN1  VEE      rsil         w=2u l=52.275u                                              ; RL-, matches RL+ (segments interleaved with RL+'s)
XRLN_2   RN1  RN2  VEE      rsil         w=2u l=52.275u                                              ; RL- segment 2 of 4
XRLN_3   RN2  RN3  VEE      rsil         w=2u l=52.275u                                              ; RL- segment 3 of 4
XRLN_4   RN3  ION  VEE      rsil         w=2u l=52.275u                                              ; RL- segment 4 of 4

* ---- clamps: IOP/ION no more than 2 VBE below RT ---------------------------------------------------------------------
XQKP1    RT   RT  KP1  VEE npn13G2      Nx=1                                                        ; clamp + upper diode, 1 unit (small load on IOP): off at 1 Vpp
XQKP2    KP1  KP1 IOP  VEE npn13G2      Nx=1                                                        ; clamp + lower diode
XQKN1    RT   RT  KN1  VEE npn13G2      Nx=1                                                        ; clamp - upper diode
XQKN2    KN1  KN1 ION  VEE npn13G2      Nx=1                                                        ; clamp - lower diode
XRKP     KP1  VEE  VEE      rhigh        w=0.5u l=93u                                                ; 300 kohm bleed, about 8 uA: the upper diode never sits at zero current (no operating point in the block bench's mismatch samples 7 and 30 at tt, in xqkp2)
XRKN     KN1  VEE  VEE      rhigh        w=0.5u l=93u                                                ; as XRKP

* ---- followers, collector diodes from RT (finding R3) ----------------------------------------------------------------
* Follower VCE = RT - IOP = IY RL (1 + xy). OUTP/OUTN 1.61 | 1.27 | 1.85 V (block bench, extracted); 1.5 mA each, 0.7 mA
* of it in the sink.
XQFP_1   CFP  IOP OUTP VEE npn13G2      Nx=1                                                        ; follower + unit 1 of 8: 0.19 mA a unit; with 4 units the block's offset spread 3.1 mV sigma (design notes)
XQFP_2   CFP  IOP OUTP VEE npn13G2      Nx=1                                                        ; follower + unit 2 of 8
XQFP_3   CFP  IOP OUTP VEE npn13G2      Nx=1                                                        ; follower + unit 3 of 8
XQFP_4   CFP  IOP OUTP VEE npn13G2      Nx=1                                                        ; follower + unit 4 of 8
XQFP_5   CFP  IOP OUTP VEE npn13G2      Nx=1                                                        ; follower + unit 5 of 8
XQFP_6   CFP  IOP OUTP VEE npn13G2      Nx=1                                                        ; follower + unit 6 of 8
XQFP_7   CFP  IOP OUTP VEE npn13G2      Nx=1                                                        ; follower + unit 7 of 8
XQFP_8   CFP  IOP OUTP VEE npn13G2      Nx=1                                                        ; follower + unit 8 of 8
XQFN_1   CFN  ION OUTN VEE npn13G2      Nx=1                                                        ; follower - unit 1 of 8
XQFN_2   CFN  ION OUTN VEE npn13G2      Nx=1                                                        ; follower - unit 2 of 8
XQFN_3   CFN  ION OUTN VEE npn13G2      Nx=1                                                        ; follower - unit 3 of 8
XQFN_4   CFN  ION OUTN VEE npn13G2      Nx=1                                                        ; follower - unit 4 of 8
XQFN_5   CFN  ION OUTN VEE npn13G2      Nx=1                                                        ; follower - unit 5 of 8
XQFN_6   CFN  ION OUTN VEE npn13G2      Nx=1                                                        ; follower - unit 6 of 8
XQFN_7   CFN  ION OUTN VEE npn13G2      Nx=1                                                        ; follower - unit 7 of 8
XQFN_8   CFN  ION OUTN VEE npn13G2      Nx=1                                                        ; follower - unit 8 of 8
XQCP_1   RT   RT  CFP  VEE npn13G2      Nx=1                                                        ; collector diode + unit 1 of 4
XQCP_2   RT   RT  CFP  VEE npn13G2      Nx=1                                                        ; collector diode + unit 2 of 4
XQCP_3   RT   RT  CFP  VEE npn13G2      Nx=1                                                        ; collector diode + unit 3 of 4
XQCP_4   RT   RT  CFP  VEE npn13G2      Nx=1                                                        ; collector diode + unit 4 of 4
XQCN_1   RT   RT  CFN  VEE npn13G2      Nx=1                                                        ; collector diode - unit 1 of 4
XQCN_2   RT   RT  CFN  VEE npn13G2      Nx=1                                                        ; collector diode - unit 2 of 4
XQCN_3   RT   RT  CFN  VEE npn13G2      Nx=1                                                        ; collector diode - unit 3 of 4
XQCN_4   RT   RT  CFN  VEE npn13G2      Nx=1                                                        ; collector diode - unit 4 of 4
XRBP     CFP  VEE  VEE      rhigh        w=0.5u l=31u                                                ; 100 kohm bleed, about 23 uA at tt: the collector diodes never sit at zero current while the rail settles (200 kohm: the vce bench stalled in xqcn_4 with 8 follower units)
XRBN     CFN  VEE  VEE      rhigh        w=0.5u l=31u                                                ; as XRBP
XMSP     OUTP VBN VEE  VEE sg13_hv_nmos w=112u  l=2u   ng=28  as=22.5p ad=21.3p ps=131u   pd=123u   ; follower sink +: 28 x 25 uA = 0.7 mA, sized with the load for slew and pole
XMSN     OUTN VBN VEE  VEE sg13_hv_nmos w=112u  l=2u   ng=28  as=22.5p ad=21.3p ps=131u   pd=123u   ; follower sink -, matches XMSP

* The wire loads come from the drawn block's extraction (LVS takes the kit's cparasitic for an ideal element).
.ends elmva_buf
