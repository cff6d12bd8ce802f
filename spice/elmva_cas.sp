* ---------------------------------------------------------------------------------------------------------------
* elmva_cas: input-pair cascodes, gate held near the bases at power-up
* ---------------------------------------------------------------------------------------------------------------
* G = min(VCC, VM + |VGS,p|): the follower MF rides |VGS,p| (about 1.2 V at 10 uA) above VM, the mid-point of the
* two bases. In operation VM = VICM = VCC - 1.4 V and G = VCC - 0.2 V: the cascodes pass the pair currents with
* the pair at about 0.85 V VCE. While AC-coupled bases lag at power-up, G follows them and holds the collectors at
* G - VGS,n: the pair's VCE stays under 1.5 V for any base level (case 1 of the second review). The mid-point, not
* the lower base, drives MF, so a 2 Vpp input does not pull G down with the falling base (finding R4).
.subckt elmva_cas VCC INP INN CP CN KP KN VEE
XMCP   KP  G   CP  VEE sg13_hv_nmos w=240u l=0.45u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u ; cascode +: wide for a low VGS at 1 mA (full steer): pair VCE
XMCN   KN  G   CN  VEE sg13_hv_nmos w=240u l=0.45u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u ; cascode -: matches XMCP
XMF    VEE M   G   G   sg13_hv_pmos w=2u   l=2u    ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; follower: |VGS| 1.2 V at 10 uA; weaker lifts the power-up VCE
XRMP   INP M   VEE     rhigh w=0.5u l=36u                                                       ; 100 kohm to the mid-point; 200 kohm across the 5 kohm input
XRMN   INN M   VEE     rhigh w=0.5u l=36u                                                       ; 100 kohm, matches XRMP
XMPS   G   PD  VCC VCC sg13_hv_pmos w=2u   l=2u    ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; 10 uA into the follower; triode (G at VCC) when it is off
XMPD   PD  PD  VCC VCC sg13_hv_pmos w=2u   l=2u    ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; diode: mirrors R1's current into XMPS
XR1    PD  VEE VEE     rhigh w=0.5u l=80u                                                       ; 218 kohm: 10 uA from the first volts of the ramp, no bias block needed
XCW_G  G   VEE cparasitic c=20f                                                                 ; gate line to both cascodes
XCW_PD PD  VEE cparasitic c=3f                                                                  ; mirror gate
XCW_M  M   VEE cparasitic c=3f                                                                  ; mid-point to the follower
.ends elmva_cas
