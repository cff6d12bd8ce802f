* elmva_ctl: gain-control converter of ELMVA. Turns the control voltage VCTL into the two Gilbert-quad tail
* currents it sinks, IY1 = IY (1 + y) and IY2 = IY (1 - y), with IY1 + IY2 = 80 IU = 2.0 mA and
*     y = (VCTL - VCREF) / Vfs,  Vfs = 0.74 V at 27 C (PTAT through rsil, like the rest of the gain cell),
* held at its minimum y = (VCLMP - VCREF) / Vfs = 0.02 (same sign) for VCTL below VCLMP, and ending at y = 1.
*
* Pins (in order):
*   VCC    3.0 to 3.6 V analog supply
*   VCTL   in, 0 to 1.2 V (0.2 V minimum gain, 1.2 V maximum gain); a PMOS gate: no DC current
*   VCREF  in, about 0.185 V flat reference from elmva_bias (the zero point V0); a PMOS gate
*   VCLMP  in, VCREF + 15 mV from elmva_bias (the clamp level); a PMOS gate
*   IY1    out, current sink into the quad tail, 0 to 2.03 mA, holds its current from 0.8 V to 2.0 V
*   IY2    out, as IY1, carries the complement
*   VBN    bias gate net (25 uA unit IU per w=4u l=2u sink); gates only
*   VEE    0 V, substrate
*
* Signal chain:
*   1. PMOS source followers (bulk to source) lift VCTL, VCREF and VCLMP by 1.16 V to nodes A, R and B.
*   2. Clamp: an NMOS-input OTA compares A with B and, when A falls to B, a PMOS pull-up feeds node A so that
*      A never goes below B: VCTL below VCLMP acts as VCLMP, no null and no sign change (findings F5).
*   3. A rppd divider from A to R (3 + 3 units, alpha = 0.5) pivots on the VCREF copy: Nc = R + (A - R)/2, so the
*      control pair's base moves 0.5 V instead of 1 V and the pair, its cascodes and the PMOS turnaround fit under
*      3.0 V at -40 C. The reference base Nr sees R through the same 3 || 3 resistance (base-current drops cancel).
*   4. Degenerated npn13G2 pair, 16 units a side, rsil emitter resistors, on its own tail of 4 IU (not under the
*      quad, F1). Vfs = (It Re + 2 VT) / alpha: It Re is VT ln(N) Re/R of the bias cell, so Vfs tracks the quad.
*   5. sg13_hv cascodes on the collectors, gate vcas = VCREF + VSG + 0.30 V + VGS: collectors near R + 0.25 V,
*      VCE 0.42 to 1.07 V over VCTL 0..1.2 V and the corners, supply-independent (F1, F10).
*   6. PMOS 1:1 turnarounds, then wide-swing cascoded NMOS mirrors 2 : 41 units (x 20.5) into IY1 / IY2.
*      A 1.2 uA sink at each mirror input (1.2 % of the tail) ends the law at y = 1 once the off branch falls
*      below it, so VCTL = 1.2 V gives y >= 0.98 at 85 C where Vfs is 0.89 V (F4); 20.5 x (100 - 2.4) uA = 2.0 mA.
*
* Operating point (tt, 3.3 V, 27 C, VCTL 0.7 V): A 1.83 V, R 1.34 V, Nc 1.58 V, tail node 0.63 V, collectors
*   1.60 / 1.67 V, vcas 2.62 V, vcb 1.32 V; IY1 1.68 mA, IY2 0.31 mA; 0.51 mA from VCC besides the sinks
*   (0.55 mA with the clamp engaged at VCTL 0 V).
* Wire loads: cparasitic on each internal net, 3 fF (5 fF on the wide-device nets, 10 fF on IY1/IY2 and the
*   control input), estimates until the block is drawn.
.subckt elmva_ctl VCC VCTL VCREF VCLMP IY1 IY2 VBN VEE

* ---- bias: PMOS current sources from the VBN unit
XMB1 pb VBN VEE VEE sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u                                   ; 2 IU = 50 uA reference for the PMOS sources
XPB1 pb pb VCC VCC sg13_hv_pmos w=80u l=2u ng=2 as=27.2p ad=15.2p ps=161.4u pd=80.76u                                  ; 50 uA diode, 40u/2u a 25 uA unit: Vov 0.26 V (headroom under A at 3.0 V)
XPSA A pb VCC VCC sg13_hv_pmos w=80u l=2u ng=2 as=27.2p ad=15.2p ps=161.4u pd=80.76u                                   ; 50 uA into the VCTL follower; same size and VSD as PSR at V0 (matching)
XPSR R pb VCC VCC sg13_hv_pmos w=80u l=2u ng=2 as=27.2p ad=15.2p ps=161.4u pd=80.76u                                   ; 50 uA into the VCREF follower
XPSB B pb VCC VCC sg13_hv_pmos w=80u l=2u ng=2 as=27.2p ad=15.2p ps=161.4u pd=80.76u                                   ; 50 uA into the VCLMP follower
XPSV vcb pb VCC VCC sg13_hv_pmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u                                 ; 25 uA into the output-cascode bias diode
XPDL dl pb VCC VCC sg13_hv_pmos w=1.92u l=2u ng=1 as=0.6528p ad=0.6528p ps=4.52u pd=4.52u                              ; 1.2 uA (1.92/40 of a unit): the dead band at the mirror inputs
XMB2 pk VBN VEE VEE sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                                    ; IU = 25 uA for the cascode-gate stack
XPB2 pk pk VCC VCC sg13_hv_pmos w=200u l=2u ng=1 as=68p ad=68p ps=400.7u pd=400.7u                                     ; 25 uA diode at Vov 0.1 V: vcas sits 0.28 V below VCC at 3.0 V, -40 C
XPSK vcas pk VCC VCC sg13_hv_pmos w=200u l=2u ng=1 as=68p ad=68p ps=400.7u pd=400.7u                                   ; 25 uA into the cascode-gate stack, saturated down to VSD 0.15 V

* ---- level shift: PMOS source followers, bulk to source (no body effect, VSG 1.16 V at 50 uA)
XPFA VEE VCTL A A sg13_hv_pmos w=30u l=2u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u                                   ; VCTL copy A = VCTL + 1.16 V; Vov 0.4 V, 60 um2 for a small VSG offset
XPFR VEE VCREF R R sg13_hv_pmos w=30u l=2u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u                                  ; VCREF copy R, matched to PFA: sets the zero point V0 = VCREF
XPFB VEE VCLMP B B sg13_hv_pmos w=30u l=2u ng=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u                                  ; VCLMP copy B, matched to PFA: sets the clamp level

* ---- clamp: A >= B. OTA (NMOS pair, PMOS mirror) drives a PMOS pull-up into A; idle (gate at VCC) above VCLMP
XMOT ot VBN VEE VEE sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                                    ; IU = 25 uA OTA tail
XMO1 o1 A ot VEE sg13_hv_nmos w=40u l=4u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u                                    ; long pair: gain about 200, 160 um2 against offset (y floor error)
XMO2 oo B ot VEE sg13_hv_nmos w=40u l=4u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u                                    ; matched to MO1
XPM1 o1 o1 VCC VCC sg13_hv_pmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u                                    ; mirror diode, l=4u for output resistance
XPM2 oo o1 VCC VCC sg13_hv_pmos w=20.4u l=4u ng=1 as=6.936p ad=6.936p ps=41.48u pd=41.48u                              ; 2 % wider than PM1: the clamp engages 1.3 mV below B, stays off at VCTL = VCLMP
XPPU A oo VCC VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                                     ; pull-up, up to 50 uA at VCTL 0 V (PFA then carries 100 uA)
XPAW VEE o1 oo oo sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                                     ; anti-windup: holds the idle OTA output at VCC - 0.25 V, not VCC, so the clamp engages sooner
XCC oo VCC cap_cmim w=10u l=33.3u                                                                                      ; 0.5 pF dominant pole: 0.5 dB peaking, 19 MHz loop

* ---- attenuator: rppd 29.8 k units (w=1u l=115u), Nc = R + (A - R)/2; Rd = 179 k draws at most 5.6 uA from A
XRDA1 A da1 VEE rppd w=1u l=115u                                                                                       ; A to Nc: 3 units
XRDA2 da1 da2 VEE rppd w=1u l=115u
XRDA3 da2 Nc VEE rppd w=1u l=115u
XRDB1 Nc db1 VEE rppd w=1u l=115u                                                                                      ; Nc to R: 3 units (ratio of like units sets alpha)
XRDB2 db1 db2 VEE rppd w=1u l=115u
XRDB3 db2 R VEE rppd w=1u l=115u
* reference base: the same 3 + 3 units, both ends on R, so Nr sees R through 44.7 k like Nc (base currents cancel)
XRRA1 R ra1 VEE rppd w=1u l=115u
XRRA2 ra1 ra2 VEE rppd w=1u l=115u
XRRA3 ra2 Nr VEE rppd w=1u l=115u
XRRB1 Nr rb1 VEE rppd w=1u l=115u
XRRB2 rb1 rb2 VEE rppd w=1u l=115u
XRRB3 rb2 R VEE rppd w=1u l=115u

* ---- control pair: 16 + 16 npn13G2 units (10 % area sigma a unit: 0.9 mV pair offset, 1.8 mV at VCTL),
* 3.1 uA a unit at balance; rsil degeneration 4 x 751 ohm a side (w=1u l=107u): It Re = 0.30 V
XQ1_01 c1 Nc e1 VEE npn13G2 Nx=1                                                                                       ; control side: base Nc, carries I1 = It (1 + y)/2
XQ1_02 c1 Nc e1 VEE npn13G2 Nx=1
XQ1_03 c1 Nc e1 VEE npn13G2 Nx=1
XQ1_04 c1 Nc e1 VEE npn13G2 Nx=1
XQ1_05 c1 Nc e1 VEE npn13G2 Nx=1
XQ1_06 c1 Nc e1 VEE npn13G2 Nx=1
XQ1_07 c1 Nc e1 VEE npn13G2 Nx=1
XQ1_08 c1 Nc e1 VEE npn13G2 Nx=1
XQ1_09 c1 Nc e1 VEE npn13G2 Nx=1
XQ1_10 c1 Nc e1 VEE npn13G2 Nx=1
XQ1_11 c1 Nc e1 VEE npn13G2 Nx=1
XQ1_12 c1 Nc e1 VEE npn13G2 Nx=1
XQ1_13 c1 Nc e1 VEE npn13G2 Nx=1
XQ1_14 c1 Nc e1 VEE npn13G2 Nx=1
XQ1_15 c1 Nc e1 VEE npn13G2 Nx=1
XQ1_16 c1 Nc e1 VEE npn13G2 Nx=1
XRE1_1 e1 e1a VEE rsil w=1u l=107u                                                                                     ; Re: rsil, so It Re = VT ln(N) Re/R tracks the bias and the quad
XRE1_2 e1a e1b VEE rsil w=1u l=107u
XRE1_3 e1b e1c VEE rsil w=1u l=107u
XRE1_4 e1c t VEE rsil w=1u l=107u
XQ2_01 c2 Nr e2 VEE npn13G2 Nx=1                                                                                       ; reference side: base Nr, carries I2 = It (1 - y)/2
XQ2_02 c2 Nr e2 VEE npn13G2 Nx=1
XQ2_03 c2 Nr e2 VEE npn13G2 Nx=1
XQ2_04 c2 Nr e2 VEE npn13G2 Nx=1
XQ2_05 c2 Nr e2 VEE npn13G2 Nx=1
XQ2_06 c2 Nr e2 VEE npn13G2 Nx=1
XQ2_07 c2 Nr e2 VEE npn13G2 Nx=1
XQ2_08 c2 Nr e2 VEE npn13G2 Nx=1
XQ2_09 c2 Nr e2 VEE npn13G2 Nx=1
XQ2_10 c2 Nr e2 VEE npn13G2 Nx=1
XQ2_11 c2 Nr e2 VEE npn13G2 Nx=1
XQ2_12 c2 Nr e2 VEE npn13G2 Nx=1
XQ2_13 c2 Nr e2 VEE npn13G2 Nx=1
XQ2_14 c2 Nr e2 VEE npn13G2 Nx=1
XQ2_15 c2 Nr e2 VEE npn13G2 Nx=1
XQ2_16 c2 Nr e2 VEE npn13G2 Nx=1
XRE2_1 e2 e2a VEE rsil w=1u l=107u                                                                                     ; Re: rsil, so It Re = VT ln(N) Re/R tracks the bias and the quad
XRE2_2 e2a e2b VEE rsil w=1u l=107u
XRE2_3 e2b e2c VEE rsil w=1u l=107u
XRE2_4 e2c t VEE rsil w=1u l=107u
XMT t VBN VEE VEE sg13_hv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u                                   ; tail 4 IU = 100 uA; VDS 0.47 V at least (ss, -40 C, VCTL 0)

* ---- collector cascodes and their gate: vcas = VCREF + VSG(25 uA) + 25 uA x 12 k + VGS(25 uA, VSB 1.6 V)
XPFK VEE VCREF rk rk sg13_hv_pmos w=15u l=2u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u                                  ; half of PFR at half its current: rk = R
XRK kd rk VEE rppd w=1u l=46u                                                                                          ; 12 k x 25 uA = 0.30 V: collectors sit R + 0.25 V (VCE >= 0.42 V at full steer)
XMK vcas vcas kd VEE sg13_hv_nmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u                              ; replica of MC1/MC2 at the same density (25 uA vs 50 uA at balance)
XMC1 d1 vcas c1 VEE sg13_hv_nmos w=80u l=0.5u ng=1 as=27.2p ad=27.2p ps=160.7u pd=160.7u                               ; cascode: wide for a small VGS swing (0..100 uA) and low Vdsat
XMC2 d2 vcas c2 VEE sg13_hv_nmos w=80u l=0.5u ng=1 as=27.2p ad=27.2p ps=160.7u pd=160.7u                               ; matched to MC1

* ---- PMOS turnarounds 1:1 (VSG 0.9 V at 100 uA; l=1u: 0.1 %/V, VSD 2.4 V vs 0.9 V costs 0.15 %)
XPD1 d1 d1 VCC VCC sg13_hv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.7u pd=160.7u                                  ; diode, I1
XPO1 g1 d1 VCC VCC sg13_hv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.7u pd=160.7u                                  ; I1 into the IY1 mirror
XPD2 d2 d2 VCC VCC sg13_hv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.7u pd=160.7u                                  ; diode, I2
XPO2 g2 d2 VCC VCC sg13_hv_pmos w=80u l=1u ng=1 as=27.2p ad=27.2p ps=160.7u pd=160.7u                                  ; I2 into the IY2 mirror

* ---- output mirrors: wide-swing cascode, 2 : 41 units of 20u/0.5u (main) and 40u/1u (cascode)
XMV vcb vcb VEE VEE sg13_hv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u                                    ; cascode bias 1.2 V at 25 uA: main VDS >= 0.33 V, input cascode saturated; holds from 0.8 V
XNDL dl dl VEE VEE sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                                     ; 1.2 uA dead-band reference
XNDL1 g1 dl VEE VEE sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                                    ; takes 1.2 uA of I1; below it g1 is pulled low and IY1 = 0
XNIC1 g1 vcb s1 VEE sg13_hv_nmos w=80u l=1u ng=2 as=27.2p ad=15.2p ps=161.4u pd=80.76u                                 ; input cascode: sets ND VDS equal to NO VDS (ratio accuracy)
XND1 s1 g1 VEE VEE sg13_hv_nmos w=40u l=0.5u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u                                 ; input, 2 units: Vov 0.25 V at 100 uA
XNO1 so1 g1 VEE VEE sg13_hv_nmos w=820u l=0.5u ng=41 as=158.8p ad=158.8p ps=855.9u pd=855.9u                           ; output, 41 units: 20.5 x, up to 2.03 mA
XNOC1 IY1 vcb so1 VEE sg13_hv_nmos w=1640u l=1u ng=41 as=317.6p ad=317.6p ps=1696u pd=1696u                            ; output cascode, l=1u: IY1 moves 0.3 % from 0.8 V to 2.0 V
XNDL2 g2 dl VEE VEE sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                                    ; takes 1.2 uA of I2; below it g2 is pulled low and IY2 = 0
XNIC2 g2 vcb s2 VEE sg13_hv_nmos w=80u l=1u ng=2 as=27.2p ad=15.2p ps=161.4u pd=80.76u                                 ; input cascode: sets ND VDS equal to NO VDS (ratio accuracy)
XND2 s2 g2 VEE VEE sg13_hv_nmos w=40u l=0.5u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u                                 ; input, 2 units: Vov 0.25 V at 100 uA
XNO2 so2 g2 VEE VEE sg13_hv_nmos w=820u l=0.5u ng=41 as=158.8p ad=158.8p ps=855.9u pd=855.9u                           ; output, 41 units: 20.5 x, up to 2.03 mA
XNOC2 IY2 vcb so2 VEE sg13_hv_nmos w=1640u l=1u ng=41 as=317.6p ad=317.6p ps=1696u pd=1696u                            ; output cascode, l=1u: IY2 moves 0.3 % from 0.8 V to 2.0 V

* ---- wire loads (estimates)
XCw_VCTL VCTL VEE cparasitic c=10f
XCw_A A VEE cparasitic c=5f
XCw_R R VEE cparasitic c=5f
XCw_B B VEE cparasitic c=3f
XCw_Nc Nc VEE cparasitic c=3f
XCw_Nr Nr VEE cparasitic c=3f
XCw_e1 e1 VEE cparasitic c=3f
XCw_e2 e2 VEE cparasitic c=3f
XCw_t t VEE cparasitic c=3f
XCw_c1 c1 VEE cparasitic c=5f
XCw_c2 c2 VEE cparasitic c=5f
XCw_d1 d1 VEE cparasitic c=5f
XCw_d2 d2 VEE cparasitic c=5f
XCw_g1 g1 VEE cparasitic c=5f
XCw_g2 g2 VEE cparasitic c=5f
XCw_so1 so1 VEE cparasitic c=5f
XCw_so2 so2 VEE cparasitic c=5f
XCw_IY1 IY1 VEE cparasitic c=10f
XCw_IY2 IY2 VEE cparasitic c=10f
XCw_oo oo VEE cparasitic c=3f
XCw_o1 o1 VEE cparasitic c=3f
XCw_ot ot VEE cparasitic c=3f
XCw_vcas vcas VEE cparasitic c=3f
XCw_vcb vcb VEE cparasitic c=5f
XCw_pb pb VEE cparasitic c=5f
XCw_pk pk VEE cparasitic c=3f
XCw_dl dl VEE cparasitic c=3f
.ends elmva_ctl
