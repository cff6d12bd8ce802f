* elmva_range: the two input-pair tail sinks and the range switches in series with them.
* Pins: T1H/T2H (high-pair emitters), T1L/T2L (low-pair emitters), RNG/RNGB (0/VCC from the RANGE level
*   shifter: RNG = VCC selects the high range), VBN (bias gate), VEE (0 V).
* Each sink carries IX = 0.5 mA = 20 x the 25 uA bias unit. The switches sit between sink and emitter: their
*   on-resistance only moves the sink's drain, never the gain (finding F2), and no switch loads the inputs.
* Operating point at 27 C, 3.3 V: emitters at about 1.45 V, sink drains about 1.35 V (0.45 V needed at -40 C, 3.0 V).
.subckt elmva_range T1H T2H T1L T2L RNG RNGB VBN VEE
XMS1 S1 VBN VEE VEE sg13_hv_nmos w=80u l=2u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u ; tail sink +: 20 units of the w=4u l=2u bias device, IX = 0.5 mA
XMS2 S2 VBN VEE VEE sg13_hv_nmos w=80u l=2u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u ; tail sink -: matches XMS1 (the pair's offset sees their difference)
XMH1 T1H RNG S1 VEE sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u ; high-range switch +: 0.1 V drop at 0.5 mA with VGS about 1.8 V
XMH2 T2H RNG S2 VEE sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u ; high-range switch -
XML1 T1L RNGB S1 VEE sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u ; low-range switch +
XML2 T2L RNGB S2 VEE sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u ; low-range switch -
XCW_S1 S1 VEE cparasitic c=4f ; sink to the two switches
XCW_S2 S2 VEE cparasitic c=4f ; as S1
.ends elmva_range
