* elmva_cas: input-pair cascodes whose gates follow the input bases at power-up.
* Pins: VCC (3.0-3.6 V), INP/INN (input bases), CP/CN (input-pair collectors), KP/KN (diode nodes), VEE (0 V).
* In normal operation the followers are off, G sits at VCC and the cascodes are closed switches (triode,
*   about 60 mV drop at 0.5 mA), so the pair collectors sit one diode and Rd below VCC as if joined.
* While AC-coupled bases lag behind VICM at power-up (a large external coupling capacitor charging through the
*   bias resistors), G = base + |VGS,p| and the collectors are held at G - VGS,n: the pair VCE stays near
*   1.2 V instead of VCC - VBE - base (about 2.5 V at 3.6 V, over the npn13G2's 1.6 V).
.subckt elmva_cas VCC INP INN CP CN KP KN VEE
XMCP KP G CP VEE sg13_hv_nmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u ; cascode +: W/L 133 for a 0.1 kohm on-resistance at VGS 0.95 V
XMCN KN G CN VEE sg13_hv_nmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u ; cascode -: matches XMCP
XMFP VEE INP G G sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; follower +: long and narrow so |VGS| > 1.0 V at 1 uA: off at VICM = VCC - 1.0 V
XMFN VEE INN G G sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; follower -: with XMFP a maximum selector of the two bases
XRG VCC G VEE rppd w=0.5u l=190u ; 100 kohm pull-up: G at VCC when the followers are off; 10 uA at power-up
XCW_G G VEE cparasitic c=20f ; gate line to both cascodes (60 um devices)
.ends elmva_cas
