* ---------------------------------------------------------------------------------------------------------------
* elmva_buf: load resistors on a temperature-shifted rail, output followers
* ---------------------------------------------------------------------------------------------------------------
* The rail RT sits Vr below VCC so that the quad's rail-to-emitter span W = RT - Equad stays near 1.45 V at
* every corner (architecture, Budgets, quad VCE; finding F7): a PMOS current source feeds RT, a PMOS source
* follower shunts the excess to VEE with its gate on a replica of the quad's emitter level (two npn13G2 diodes
* from VCC) lifted by a PTAT drop, so W = VSG(shunt) + lift + (2 VBE + IX Rd - 2 VBE(replica)). Hot, the
* source runs out of excess and drops into triode: Vr is its small triode drop. Common mode only: both RL share
* RT, so the rail's noise is rejected by the differential output.
* The followers' collector diodes hang from RT (finding R3): follower VCE = RT - IOP = IY RL (1 + xy), and two
* npn13G2 diodes from RT clamp IOP/ION at 2 VBE below RT (off at 1 Vpp, about 1.5 V when the quad is fully
* steered hot).
* Operating point, schematic, maximum gain, no signal (tt 3.3 V 27 C | slow_cold 3.0 V -40 C | fast_hot 3.6 V
* 85 C): Vr 0.12 | 0.27 | 0.09 V, W 1.49 | 1.47 | 1.41 V, quad quiet VCE 0.73 | 0.89 | 0.50 V, source
* 5.8 | 5.0 | 6.3 mA, shunt 0.75 | 0.80 | 0.37 mA, OUTP/OUTN 1.59 | 1.26 | 1.83 V, each follower 1.5 mA
* (0.7 mA sink, the rest into the 2 kohm load).
.subckt elmva_buf VCC IOP ION OUTP OUTN VBN VEE

* rail source: 60 x the reference current, from a resistor so that it grows with VCC and temperature as the
* rail's load does (quad 2 IY plus both followers: 4.2 | 5.0 | 5.9 mA over the three corners)
XRREF  PG  VEE VEE rppd w=1u l=88u                                                                        ; 23 kohm: (VCC - VSG) / R = 100 uA at tt, 76 uA cold, 131 uA hot (rppd nearly flat)
XMPD   PG  PG  VCC VCC sg13_hv_pmos w=150u  l=0.5u ng=3   as=36p   ad=36p   ps=201.4u pd=201.4u ; mirror diode, 3 fingers of 50 um like the source
XMPS   RT  PG  VCC VCC sg13_hv_pmos w=9000u l=0.5u ng=180 as=1725p ad=1710p ps=9169u  pd=9068u  ; source, 60:1, 6 mA; wide (low overdrive) so that hot, in triode, it passes 6.3 mA with 0.09 V across it
XRBL   VCC RT  VEE rsil w=1u l=700u                                                                     ; 4.9 kohm bleed (20 to 55 uA): holds RT at VCC before the mirror conducts; without it the operating point failed at fast_hot

* replica of the quad's emitter level and the lift: GR = VCC - 2 VBE(replica) + IL x RLIFT
XQR1   VCC VCC R1  VEE npn13G2 Nx=1                                                                     ; replica diode 1 (D1/D2 side), 1 unit at 25 uA near the diodes' 20 uA a unit
XQR2   R1  R1  ER  VEE npn13G2 Nx=1                                                                     ; replica diode 2 (quad side), 1 unit at 25 uA near the quad's 40 uA a unit
XMLD   LD  LD  VCC VCC sg13_hv_pmos w=50u   l=0.5u ng=5   as=11p   ad=11p   ps=62.2u  pd=62.2u  ; lift mirror diode, 100 uA from four bias units
XML1   LD  VBN VEE VEE sg13_hv_nmos w=4u    l=2u   ng=1   as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; bias unit 1 of 4, 25 uA (the VBN contract device)
XML2   LD  VBN VEE VEE sg13_hv_nmos w=4u    l=2u   ng=1   as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; bias unit 2 of 4
XML3   LD  VBN VEE VEE sg13_hv_nmos w=4u    l=2u   ng=1   as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; bias unit 3 of 4
XML4   LD  VBN VEE VEE sg13_hv_nmos w=4u    l=2u   ng=1   as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; bias unit 4 of 4
XMPL   GR  LD  VCC VCC sg13_hv_pmos w=50u   l=0.5u ng=5   as=11p   ad=11p   ps=62.2u  pd=62.2u  ; lift current IL 100 uA into GR
XRLIFT GR  ER  VEE rsil w=1u l=720u                                                                     ; 5.0 kohm rsil: IL RLIFT 0.51 V, PTAT like IU0 x rsil (0.39 V cold, 0.61 V hot) against the shunt's falling VSG
XMK1   ER  VBN VEE VEE sg13_hv_nmos w=4u    l=2u   ng=1   as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; replica sink unit 1 of 5: 25 uA replica + 100 uA lift
XMK2   ER  VBN VEE VEE sg13_hv_nmos w=4u    l=2u   ng=1   as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; replica sink unit 2 of 5
XMK3   ER  VBN VEE VEE sg13_hv_nmos w=4u    l=2u   ng=1   as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; replica sink unit 3 of 5
XMK4   ER  VBN VEE VEE sg13_hv_nmos w=4u    l=2u   ng=1   as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; replica sink unit 4 of 5
XMK5   ER  VBN VEE VEE sg13_hv_nmos w=4u    l=2u   ng=1   as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; replica sink unit 5 of 5

* shunt: a PMOS source follower, bulk on its source, RT = GR + VSG
XMSH   VEE GR  RT  RT  sg13_hv_pmos w=320u  l=0.5u ng=32  as=63.8p ad=60.8p ps=352.8u pd=332.2u ; 0.4 to 0.8 mA at VSG 0.66 to 0.99 V; wide, so its VSG moves little with the excess current

* load resistors
XRLP   RT  IOP VEE rsil w=2u l=213u                                                                     ; RL+ 743 ohm: RL 2 IY = 1.5 V full scale (finding F6); rsil like RE, Rd, Rq and the bias R
XRLN   RT  ION VEE rsil w=2u l=213u                                                                     ; RL- matches RL+

* clamps: two diodes RT -> IOP/ION, 1 unit each (small capacitance on IOP/ION)
XQKP1  RT  RT  KP1 VEE npn13G2 Nx=1                                                                     ; clamp + upper diode: conducts only when RT - IOP nears 2 VBE, beyond 1 Vpp
XQKP2  KP1 KP1 IOP VEE npn13G2 Nx=1                                                                     ; clamp + lower diode
XQKN1  RT  RT  KN1 VEE npn13G2 Nx=1                                                                     ; clamp - upper diode
XQKN2  KN1 KN1 ION VEE npn13G2 Nx=1                                                                     ; clamp - lower diode

* followers, collectors one diode below RT
XQFP_1 CFP IOP OUTP VEE npn13G2 Nx=1                                                                    ; follower + unit 1 of 4: 0.37 mA a unit, well below ikf
XQFP_2 CFP IOP OUTP VEE npn13G2 Nx=1                                                                    ; follower + unit 2 of 4
XQFP_3 CFP IOP OUTP VEE npn13G2 Nx=1                                                                    ; follower + unit 3 of 4
XQFP_4 CFP IOP OUTP VEE npn13G2 Nx=1                                                                    ; follower + unit 4 of 4
XQFN_1 CFN ION OUTN VEE npn13G2 Nx=1                                                                    ; follower - unit 1 of 4
XQFN_2 CFN ION OUTN VEE npn13G2 Nx=1                                                                    ; follower - unit 2 of 4
XQFN_3 CFN ION OUTN VEE npn13G2 Nx=1                                                                    ; follower - unit 3 of 4
XQFN_4 CFN ION OUTN VEE npn13G2 Nx=1                                                                    ; follower - unit 4 of 4
XQCP_1 RT  RT  CFP VEE npn13G2 Nx=1                                                                     ; collector diode + unit 1 of 4: follower VCE = RT - IOP (finding R3)
XQCP_2 RT  RT  CFP VEE npn13G2 Nx=1                                                                     ; collector diode + unit 2 of 4
XQCP_3 RT  RT  CFP VEE npn13G2 Nx=1                                                                     ; collector diode + unit 3 of 4
XQCP_4 RT  RT  CFP VEE npn13G2 Nx=1                                                                     ; collector diode + unit 4 of 4
XQCN_1 RT  RT  CFN VEE npn13G2 Nx=1                                                                     ; collector diode - unit 1 of 4
XQCN_2 RT  RT  CFN VEE npn13G2 Nx=1                                                                     ; collector diode - unit 2 of 4
XQCN_3 RT  RT  CFN VEE npn13G2 Nx=1                                                                     ; collector diode - unit 3 of 4
XQCN_4 RT  RT  CFN VEE npn13G2 Nx=1                                                                     ; collector diode - unit 4 of 4
XMSP   OUTP VBN VEE VEE sg13_hv_nmos w=112u l=2u  ng=28  as=22.5p ad=21.3p ps=131u   pd=123u   ; follower sink +: 28 x 25 uA = 0.7 mA, sized with the load for slew and pole
XMSN   OUTN VBN VEE VEE sg13_hv_nmos w=112u l=2u  ng=28  as=22.5p ad=21.3p ps=131u   pd=123u   ; follower sink -: matches XMSP

* estimated wire loads (the kit's cparasitic, follows the corner)
XCW_RT  RT  VEE cparasitic c=20f                                                                        ; rail: source, shunt, both RL, four collector diodes, clamps
XCW_PG  PG  VEE cparasitic c=20f                                                                        ; source gate line along 180 fingers
XCW_GR  GR  VEE cparasitic c=5f                                                                         ; shunt gate
XCW_ER  ER  VEE cparasitic c=3f                                                                         ; replica emitter, lift resistor, sinks
XCW_CFP CFP VEE cparasitic c=3f                                                                         ; follower collector to its diode
XCW_CFN CFN VEE cparasitic c=3f                                                                         ; as CFP
XCW_OUTP OUTP VEE cparasitic c=15f                                                                      ; output line to the pad
XCW_OUTN OUTN VEE cparasitic c=15f                                                                      ; as OUTP
.ends elmva_buf
