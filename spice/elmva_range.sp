* ======================================================================================================================
* elmva_range.sp: input-pair tail sinks and range switches
* ======================================================================================================================
.subckt elmva_range T1H T2H T1L T2L RNG RNGB VBN VEE

* ---- tail sinks, IX = 0.5 mA = 20 bias units each --------------------------------------------------------------------
* VICM = VCC - 1.40 V: emitters 1.17 V high range, 1.14 V low range at tt; 0.87 / 0.84 V at slow_cold; sink drains
* 28 / 19 / 40 mV below them at tt / slow_cold / fast_hot. At 2 Vpp in the low range the drains fall to 0.38 V at
* slow_cold, near the sink's knee (0.35 V, where it is 4 % below its current at 0.8 V, ss, -40 C).
XMS1   S1  VBN  VEE VEE sg13_hv_nmos w=80u l=2u    ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u ; tail sink +: 20 units of the w=4u l=2u bias device
XMS2   S2  VBN  VEE VEE sg13_hv_nmos w=80u l=2u    ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u ; tail sink -, matches XMS1 (the pair's offset sees their difference)

* ---- range switches, in series with the sinks: Ron moves a drain, not the gain (finding F2) --------------------------
XMH1   T1H RNG  S1  VEE sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.7u pd=43.0u    ; high range +: VGS 2.0-2.3 V, 20-40 mV at 0.5 mA: 40 mV more for the sink at 2 Vpp than w=10u
XMH2   T2H RNG  S2  VEE sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.7u pd=43.0u    ; high range -
XML1   T1L RNGB S1  VEE sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.7u pd=43.0u    ; low range +
XML2   T2L RNGB S2  VEE sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.7u pd=43.0u    ; low range -

* Wire loads: drawn (layout/elmva_range.py); the extraction gives them, so the estimates (4 fF on S1 and S2) are gone.
.ends elmva_range
