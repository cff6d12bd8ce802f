* ======================================================================================================================
* elmva_cas.sp: input-pair cascodes, gate held near the bases at power-up
* ======================================================================================================================
.subckt elmva_cas VCC INP INN CP CN KP KN VEE

* ---- cascodes --------------------------------------------------------------------------------------------------------
* G = min(VCC, VM + |VGS,p|), VM the mid-point of the bases: VCC - 0.2 V in operation, pair VCE 0.85 V.
* While the AC-coupled bases lag at power-up G follows them: pair VCE under 1.5 V for any base level.
XMCP   KP  G   CP  VEE sg13_hv_nmos w=240u l=0.45u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u ; cascode +: wide for a low VGS at 1 mA (full steer): pair VCE
XMCN   KN  G   CN  VEE sg13_hv_nmos w=240u l=0.45u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u ; cascode -, matches XMCP

* ---- gate follower on the bases' mid-point (finding R4: a 2 Vpp input does not pull G down) --------------------------
XMF    VEE M   G   G   sg13_hv_pmos w=2u   l=2u    ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; follower, |VGS| 1.2 V at 10 uA; a weaker one lifts the power-up VCE
XRMP   INP M   VEE     rhigh        w=0.5u l=36u                                               ; 100 kohm to the mid-point: 200 kohm across the 5 kohm input
XRMN   INN M   VEE     rhigh        w=0.5u l=36u                                               ; 100 kohm, matches XRMP
XMPS   G   PD  VCC VCC sg13_hv_pmos w=2u   l=2u    ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; 10 uA into the follower; triode (G at VCC) while it is off
XMPD   PD  PD  VCC VCC sg13_hv_pmos w=2u   l=2u    ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; diode: mirrors R1's current into XMPS
XR1    PD  VEE VEE     rhigh        w=0.5u l=80u                                               ; 218 kohm: 10 uA from the first volts of the ramp, no bias block needed

* ---- estimated wire loads --------------------------------------------------------------------------------------------
XCW_G  G   VEE         cparasitic   c=20f                                                      ; gate line to both cascodes
XCW_PD PD  VEE         cparasitic   c=3f                                                       ; mirror gate
XCW_M  M   VEE         cparasitic   c=3f                                                       ; mid-point to the follower
.ends elmva_cas
