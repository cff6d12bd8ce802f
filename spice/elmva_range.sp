* ======================================================================================================================
* elmva_range.sp: input-pair tail sinks and range switches
* ======================================================================================================================
.subckt elmva_range T1H T2H T1L T2L RNG RNGB VBN VEE

* ---- tail sinks, IX = 0.5 mA = 20 bias units each --------------------------------------------------------------------
* At tt: emitters about 1.45 V, sink drains about 1.35 V (0.45 V needed at -40 C, 3.0 V).
XMS1   S1  VBN  VEE VEE sg13_hv_nmos w=80u l=2u    ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u ; tail sink +: 20 units of the w=4u l=2u bias device
XMS2   S2  VBN  VEE VEE sg13_hv_nmos w=80u l=2u    ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u ; tail sink -, matches XMS1 (the pair's offset sees their difference)

* ---- range switches, in series with the sinks: Ron moves a drain, not the gain (finding F2) --------------------------
XMH1   T1H RNG  S1  VEE sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u    ; high range +: 0.1 V at 0.5 mA, VGS about 1.8 V
XMH2   T2H RNG  S2  VEE sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u    ; high range -
XML1   T1L RNGB S1  VEE sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u    ; low range +
XML2   T2L RNGB S2  VEE sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u    ; low range -

* ---- estimated wire loads --------------------------------------------------------------------------------------------
XCW_S1 S1  VEE          cparasitic   c=4f                                                    ; sink to the two switches
XCW_S2 S2  VEE          cparasitic   c=4f                                                    ; as S1
.ends elmva_range
