* elmva_cas: input-pair cascodes whose gates follow the input bases at power-up.
* Pins: VCC (3.0-3.6 V), INP/INN (input bases), CP/CN (input-pair collectors), KP/KN (diode nodes), VEE (0 V).
* G = min(VCC, max(INP, INN) + |VGS,p|): the followers MFP/MFN (a maximum selector of the two bases) ride
*   |VGS,p| = 1.35 V above the higher base on the 10 uA that MPS sources.
* In normal operation the bases sit at VICM = VCC - 1.0 V, the followers would need 1.35 V and get 1.0 V, so
*   they are (nearly) off and MPS pulls G to VCC: the cascodes pass the pair currents with the pair's VCE at
*   about 0.5 V (set by the cascodes' VGS with body effect).
* While AC-coupled bases lag behind VICM at power-up (a large external coupling capacitor charging through the
*   bias resistors), G follows the bases and the collectors are held at G - VGS,n: the pair's VCE stays at or
*   below 1.25 V (1.41 V at ff, 3.6 V, 85 C) for any base level, instead of VCC - VBE - base, about 2.5 V at
*   3.6 V, over the npn13G2's 1.6 V.
* Needs no bias of its own: PD's current is (VCC - |VGS|)/R1 from the first millivolts of the supply ramp.
* Operating point at 27 C, 3.3 V: G 3.25 V, pair VCE 0.49 V, cascode VDS 0.41 V; 10 uA in R1, 1 uA in MPS.
.subckt elmva_cas VCC INP INN CP CN KP KN VEE
XMCP KP G CP VEE sg13_hv_nmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u ; cascode +: wide for a low VGS at 0.5 mA (its drain has only 0.4 V)
XMCN KN G CN VEE sg13_hv_nmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u ; cascode -: matches XMCP
XMFP VEE INP G G sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; follower +: W/L 1/2 for |VGS| 1.35 V at 10 uA, off at the 1.0 V it gets in operation
XMFN VEE INN G G sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; follower -: matches XMFP; bulk to source, no body effect
XMPS G PD VCC VCC sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; source of the followers' 10 uA; in triode (G at VCC) when they are off
XMPD PD PD VCC VCC sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode: mirrors R1's current into XMPS
XR1 PD VEE VEE rhigh w=0.5u l=80u ; 218 kohm: (3.3 V - 1.2 V) / 218 kohm = 10 uA, no bias block needed at power-up
XCW_G G VEE cparasitic c=20f ; gate line to both cascodes (60 um devices)
XCW_PD PD VEE cparasitic c=3f ; mirror gate
.ends elmva_cas
