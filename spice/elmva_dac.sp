* elmva_dac: signed 5-bit output-offset trim DAC, a current sink into the gain cell's load nodes.
* Code c = (S ? -1 : +1) * (8 M3 + 4 M2 + 2 M1 + M0). S = 0: sinks c IU from ION (OUTN falls, the output
* offset rises); S = 1: sinks |c| IU from IOP. Code 0 sinks nothing from either node.
* Pins: VCC (3.0-3.6 V); S, SB, M3, M3B .. M0, M0B (rail to rail 0/VCC from elmva_ls, xB the inverse);
*       IOP, ION (sinks, compliance 1.8 to 2.8 V); VBN (shared bias gate, 25 uA unit reference); VEE (0 V, substrate).
* Unit IU = 25 uA / 8 = 3.1 uA at 27 C, set by an 8:1 pmos mirror from one VBN unit sink, so it tracks the bias
* unit over temperature and process (one step IU RL = 2.3 mV in 750 ohm). Cells 1, 2, 4, 8 x IU of repeated unit
* nmos stay on always: a cell whose bit is 0 dumps its current to VCC, so no sink starts from zero on a code change
* and the total DAC current is the same at every code. The magnitude cells share one bus NM, held near 1 V by one
* cascode; two sign switches after it steer the sum to ION or IOP, so only one small switch drain sits on each output
* node. The current taken from IOP + ION is |c| IU, so their common mode moves by |c| IU RL / 2 (17 mV at |c| = 15).
* Operating point at 27 C, 3.3 V: 25 uA reference + 2 x 3.1 uA (unit diode, cascode bias) + 15 x 3.1 uA cells =
* 78 uA in all, taken from VCC at code 0 and partly (|c| IU) from IOP/ION otherwise. PD 1.96 V, PX 0.89 V (XMR's
* drain), ND 0.95 V, VCAS 2.16 V, NM 0.96 V, on cells' VDS 0.85 to 0.95 V (the unit diode's own VDS is 0.95 V).
.subckt elmva_dac VCC S SB M3 M3B M2 M2B M1 M1B M0 M0B IOP ION VBN VEE

* --- unit reference: one bias unit (25 uA) into an 8-unit pmos diode, one pmos unit out = IU ---
XMR  PX VBN VEE VEE sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; the contract's 25 uA unit sink, a copy of the VBN reference device
XMC  PD PD PX VEE sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; series diode, one VGS (about 1.07 V with body effect): holds XMR's VDS near the reference's 1.1 V (0.55 V at 3.0 V cold, 1.24 V at 3.6 V hot), so XMR's CLM error is -2.4 to +0.5 % instead of +1.8 to +2.4 %
XPD1 PD PD VCC VCC sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; diode unit 1 of 8: 3.1 uA each; 32 um2 and l=8u keep mismatch (about 0.5 %) and CLM low: the 8:1 ratio sets IU
XPD2 PD PD VCC VCC sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; diode unit 2 of 8
XPD3 PD PD VCC VCC sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; diode unit 3 of 8
XPD4 PD PD VCC VCC sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; diode unit 4 of 8
XPD5 PD PD VCC VCC sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; diode unit 5 of 8
XPD6 PD PD VCC VCC sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; diode unit 6 of 8
XPD7 PD PD VCC VCC sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; diode unit 7 of 8
XPD8 PD PD VCC VCC sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; diode unit 8 of 8
XPU  ND PD VCC VCC sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; output unit: IU = 25 uA / 8 into the nmos unit diode
XPC  VCAS PD VCC VCC sg13_hv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; second output unit: IU into the cascode bias stack
XC1  VCAS VCAS NC1 VEE sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; upper diode of two stacked units: VCAS = 2 VGS(IU) plus body effect, about 2.1 V
XC2  NC1 NC1 VEE VEE sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; lower diode: NC1 = ND, about 0.95 V
XND  ND ND VEE VEE sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; nmos unit diode at IU: W/L 0.5, VGS 0.95 V; same unit as every cell sink, 32 um2 for about 0.5 % current sigma a unit

* --- magnitude cells: repeated nmos units at IU, each cell with a dump switch (to VCC, bit 0) and a bus switch (bit 1) ---
* bit 0: 1 unit
XN0a  D0 ND VEE VEE sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; cell 1 IU, unit 1 of 1
XS0   NM M0  D0 VEE sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bus switch: 3 uA, minimum size to keep the NM bus small
XS0B VCC M0B D0 VEE sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; dump switch: takes the cell current to VCC when M0 = 0
* bit 1: 2 units
XN1a  D1 ND VEE VEE sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; cell 2 IU, unit 1 of 2
XN1b  D1 ND VEE VEE sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; cell 2 IU, unit 2 of 2
XS1   NM M1  D1 VEE sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bus switch: 6 uA
XS1B VCC M1B D1 VEE sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; dump switch
* bit 2: 4 units
XN2a  D2 ND VEE VEE sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; cell 4 IU, unit 1 of 4
XN2b  D2 ND VEE VEE sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; cell 4 IU, unit 2 of 4
XN2c  D2 ND VEE VEE sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; cell 4 IU, unit 3 of 4
XN2d  D2 ND VEE VEE sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; cell 4 IU, unit 4 of 4
XS2   NM M2  D2 VEE sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bus switch: 12.5 uA
XS2B VCC M2B D2 VEE sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; dump switch
* bit 3: 8 units
XN3a  D3 ND VEE VEE sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; cell 8 IU, unit 1 of 8
XN3b  D3 ND VEE VEE sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; cell 8 IU, unit 2 of 8
XN3c  D3 ND VEE VEE sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; cell 8 IU, unit 3 of 8
XN3d  D3 ND VEE VEE sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; cell 8 IU, unit 4 of 8
XN3e  D3 ND VEE VEE sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; cell 8 IU, unit 5 of 8
XN3f  D3 ND VEE VEE sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; cell 8 IU, unit 6 of 8
XN3g  D3 ND VEE VEE sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; cell 8 IU, unit 7 of 8
XN3h  D3 ND VEE VEE sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; cell 8 IU, unit 8 of 8
XS3   NM M3  D3 VEE sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; bus switch: 25 uA
XS3B VCC M3B D3 VEE sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; dump switch

* --- bus cascode: holds NM (so every on cell's VDS, like the diode's) near 1 V and keeps the sink drains off IOP/ION ---
XCAS NS VCAS NM VEE sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; up to 47 uA, VGS about 1.2 V with body effect: NM = VCAS - VGS; saturated while NS stays above about 1.3 V, so the sink drains stay off IOP/ION down to 1.75 V there

* --- sign steering: the only devices on IOP/ION, one small drain each ---
XSN  ION SB NS VEE sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; S = 0: sum to ION; up to 47 uA in triode (gate at VCC); w=1u: one small drain and overlap on ION
XSP  IOP S  NS VEE sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; S = 1: sum to IOP; the mirror image of XSN

* --- estimated wire loads (removed once the block is drawn) ---
XCw1 IOP VEE cparasitic c=3f   ; short run from the sign switch to the load node
XCw2 ION VEE cparasitic c=3f   ; the same on ION
XCw3 NM  VEE cparasitic c=5f   ; bus across the four cells
XCw5 NS  VEE cparasitic c=2f   ; short link from the cascode to the two sign switches
XCw4 ND  VEE cparasitic c=5f   ; unit gate line across 16 unit gates (their gate capacitance dominates)
.ends elmva_dac
