* ======================================================================================================================
* elmva_dac.sp: signed 5-bit output-offset trim DAC into IOP/ION
* ======================================================================================================================
.subckt elmva_dac VCC S SB M3 M3B M2 M2B M1 M1B M0 M0B IOP ION VBN VEE

* ---- unit reference: one bias unit into a 17-unit pmos diode, 2 units out: IU = 25 uA x 2/17 = 2.94 uA --------------
* One step IU RL = 2.14 mV at 27 C, tracking the bias unit (PTAT: 2.6 mV at 85 C), 2/17 rather than 1/8 so that the
* step holds 3 mV over mismatch at fast_hot (finding P3). 75 uA in all at 3.3 V, the same at every code.
* At tt: PD 2.18 V, PX 1.07 V, ND 0.94 V, VCAS 2.14 V, NM 0.95 V.
XMR  PX   VBN  VEE VEE sg13_hv_nmos w=4u   l=2u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; the 25 uA unit sink, a copy of the VBN reference device
XMC  PD   PD   PX  VEE sg13_hv_nmos w=8u   l=1u    ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; series diode: XMR's VDS near its reference's 1.1 V (0.75-1.38 V), IU within -1.2 to +0.8 % of 2/17 IU0
XD1  PD   PD   VCC VCC sg13_hv_pmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; diode unit 1 of 17, 1.47 uA; 32 um2 and l=8u: about 0.5 % mismatch, low CLM
XD2  PD   PD   VCC VCC sg13_hv_pmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; diode unit 2 of 17
XD3  PD   PD   VCC VCC sg13_hv_pmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; diode unit 3 of 17
XD4  PD   PD   VCC VCC sg13_hv_pmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; diode unit 4 of 17
XD5  PD   PD   VCC VCC sg13_hv_pmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; diode unit 5 of 17
XD6  PD   PD   VCC VCC sg13_hv_pmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; diode unit 6 of 17
XD7  PD   PD   VCC VCC sg13_hv_pmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; diode unit 7 of 17
XD8  PD   PD   VCC VCC sg13_hv_pmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; diode unit 8 of 17
XD9  PD   PD   VCC VCC sg13_hv_pmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; diode unit 9 of 17
XD10 PD   PD   VCC VCC sg13_hv_pmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; diode unit 10 of 17
XD11 PD   PD   VCC VCC sg13_hv_pmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; diode unit 11 of 17
XD12 PD   PD   VCC VCC sg13_hv_pmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; diode unit 12 of 17
XD13 PD   PD   VCC VCC sg13_hv_pmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; diode unit 13 of 17
XD14 PD   PD   VCC VCC sg13_hv_pmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; diode unit 14 of 17
XD15 PD   PD   VCC VCC sg13_hv_pmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; diode unit 15 of 17
XD16 PD   PD   VCC VCC sg13_hv_pmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; diode unit 16 of 17
XD17 PD   PD   VCC VCC sg13_hv_pmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; diode unit 17 of 17
XPU1 ND   PD   VCC VCC sg13_hv_pmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; output unit 1 of 2: IU = 2/17 IU0 = 2.94 uA into the nmos unit diode
XPU2 ND   PD   VCC VCC sg13_hv_pmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; output unit 2 of 2
XPC1 VCAS PD   VCC VCC sg13_hv_pmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; output unit 1 of 2: IU into the cascode bias stack
XPC2 VCAS PD   VCC VCC sg13_hv_pmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; output unit 2 of 2
XC1  VCAS VCAS NC1 VEE sg13_hv_nmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; upper diode: VCAS = 2 VGS(IU) + body effect, about 2.1 V
XC2  NC1  NC1  VEE VEE sg13_hv_nmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; lower diode: NC1 = ND, about 0.94 V
XND  ND   ND   VEE VEE sg13_hv_nmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; unit diode at IU, VGS 0.94 V; the cell unit, 32 um2: about 0.5 % sigma

* ---- magnitude cells 1, 2, 4, 8 x IU, always on: a 0 bit dumps its current to VCC ------------------------------------
XN0a D0   ND   VEE VEE sg13_hv_nmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; cell 1, unit 1 of 1
XS0  NM   M0   D0  VEE sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  ; bus switch, 2.9 uA, minimum size: small NM bus
XS0B VCC  M0B  D0  VEE sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  ; dump switch to VCC when M0 = 0
XN1a D1   ND   VEE VEE sg13_hv_nmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; cell 2, unit 1 of 2
XN1b D1   ND   VEE VEE sg13_hv_nmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; cell 2, unit 2 of 2
XS1  NM   M1   D1  VEE sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  ; bus switch, 5.9 uA
XS1B VCC  M1B  D1  VEE sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  ; dump switch
XN2a D2   ND   VEE VEE sg13_hv_nmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; cell 4, unit 1 of 4
XN2b D2   ND   VEE VEE sg13_hv_nmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; cell 4, unit 2 of 4
XN2c D2   ND   VEE VEE sg13_hv_nmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; cell 4, unit 3 of 4
XN2d D2   ND   VEE VEE sg13_hv_nmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; cell 4, unit 4 of 4
XS2  NM   M2   D2  VEE sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  ; bus switch, 11.8 uA
XS2B VCC  M2B  D2  VEE sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  ; dump switch
XN3a D3   ND   VEE VEE sg13_hv_nmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; cell 8, unit 1 of 8
XN3b D3   ND   VEE VEE sg13_hv_nmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; cell 8, unit 2 of 8
XN3c D3   ND   VEE VEE sg13_hv_nmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; cell 8, unit 3 of 8
XN3d D3   ND   VEE VEE sg13_hv_nmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; cell 8, unit 4 of 8
XN3e D3   ND   VEE VEE sg13_hv_nmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; cell 8, unit 5 of 8
XN3f D3   ND   VEE VEE sg13_hv_nmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; cell 8, unit 6 of 8
XN3g D3   ND   VEE VEE sg13_hv_nmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; cell 8, unit 7 of 8
XN3h D3   ND   VEE VEE sg13_hv_nmos w=4u   l=8u    ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; cell 8, unit 8 of 8
XS3  NM   M3   D3  VEE sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  ; bus switch, 23.5 uA
XS3B VCC  M3B  D3  VEE sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  ; dump switch

* ---- bus cascode: NM, and every on cell's VDS, near 1 V --------------------------------------------------------------
XCAS NS   VCAS NM  VEE sg13_hv_nmos w=2u   l=0.5u  ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  ; up to 44 uA, VGS 1.2 V; saturated with NS above 1.3 V: sinks off IOP/ION down to 1.75 V

* ---- sign steering, one small drain on each of IOP/ION ---------------------------------------------------------------
* S = 0 sinks c IU from ION (the offset rises), S = 1 sinks |c| IU from IOP; common mode moves 16 mV at |c| = 15.
XSN  ION  SB   NS  VEE sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; S = 0: sum to ION, up to 44 uA in triode; w=1u for a small drain on ION
XSP  IOP  S    NS  VEE sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; S = 1: sum to IOP, mirror image of XSN

* ---- wire loads: the block is drawn and its extraction gives them. The estimates (3 fF on each of IOP/ION, 20 fF on
* the inner lines, kit cparasitic) are left out: LVS takes no ideal element.
.ends elmva_dac
