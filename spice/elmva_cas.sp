* ======================================================================================================================
* elmva_cas.sp: input-pair cascodes, gate held near the bases at power-up
* ======================================================================================================================
.subckt elmva_cas VCC INP INN CP CN KP KN ENH VEE

* ---- cascodes --------------------------------------------------------------------------------------------------------
* G = VM + |VGS,p| up to VCC less XMPS's drop, VM the bases' mid-point: 3.12 V at tt; pair VCE at rest 0.91 V
* (0.91 / 0.93 / 0.86 V at slow_cold / fast_hot / ss, -40 C, 3.6 V), at 2 Vpp 0.39 / 0.38 / 0.40 / 0.33 V (R10).
* While the AC-coupled bases lag at power-up G follows them: pair VCE at most 1.50 V (vce bench, fast_hot).
XMCP   KP  G   CP  VEE sg13_hv_nmos w=480u l=0.45u ng=48 as=93.6p ad=91.2p ps=519.4u pd=498.2u ; cascode +: wide for a low VGS at 1 mA (full steer) with the body at VEE: +44 mV of pair VCE at 2 Vpp against 240u
XMCN   KN  G   CN  VEE sg13_hv_nmos w=480u l=0.45u ng=48 as=93.6p ad=91.2p ps=519.4u pd=498.2u ; cascode -, matches XMCP

* ---- gate follower on the bases' mid-point (finding R4: a 2 Vpp input does not pull G down) --------------------------
XMF    VEE M   G   G   sg13_hv_pmos w=2u   l=2u    ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; follower, |VGS| 1.2 V at 10 uA; a weaker one lifts the power-up VCE
XRMP   INP M   VEE     rhigh        w=0.5u l=36u                                               ; 100 kohm to the mid-point: 200 kohm across the 5 kohm input
XRMN   INN M   VEE     rhigh        w=0.5u l=36u                                               ; 100 kohm, matches XRMP
XMPS   G   PD  VCC VCC sg13_hv_pmos w=2u   l=2u    ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; 10 uA into the follower; triode (G at VCC) while it is off
XMPD   PD  PD  VCC VCC sg13_hv_pmos w=2u   l=2u    ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; diode: mirrors R1's current into XMPS
XR1    PD  NR1 VEE     rhigh        w=0.5u l=80u                                               ; 218 kohm: 10 uA from the first volts of the ramp, no bias block needed
XMR1   NR1 ENH VEE VEE sg13_hv_nmos w=2u   l=0.45u ng=1  as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; R1's foot switch, off in power-down (PD then at VCC, XMPS off); 1 kohm on against 218

* Wire loads: drawn (layout/elmva_cas.py); the extraction gives them, so the estimates (20, 3 and 3 fF on G, PD and M)
* are gone: LVS takes no ideal element.
.ends elmva_cas
