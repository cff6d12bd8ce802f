* elmva: the ELMVA variable-gain IF amplifier, hierarchy only (no device at this level).
* Pins: VCC (3.0-3.6 V), VDDD (1.08-1.32 V logic supply), VEE (0 V, substrate), INP/INN (IF input, self-biased
*   at VCC - 1.0 V, AC-coupled), OUTP/OUTN (outputs, DC-coupled, each for 2 kohm and 0.5 pF), VCTL (gain
*   control, 0.2 V minimum to 1.2 V maximum gain), RANGE (1.2 V CMOS, 1 = high range 20 dB, 0 = low range 0 dB),
*   TS, TM3..TM0 (1.2 V CMOS trim code c = (TS ? -1 : 1) x TM; a positive c raises V(OUTP) - V(OUTN)).
* The gain cell's diode rail VD is VCC. Signal path: INP/INN -> elmva_core (pairs, diodes, quad) -> IOP/ION
*   -> elmva_buf -> OUTP/OUTN; the tails come from elmva_range, the quad's tails from elmva_ctl, the trim
*   current from elmva_dac, all biased from elmva_bias through VBN.
.subckt elmva VCC VDDD VEE INP INN OUTP OUTN VCTL RANGE TS TM3 TM2 TM1 TM0
Xbias VCC VEE INP INN VBN VCREF VCLMP elmva_bias
Xctl VCC VCTL VCREF VCLMP IY1 IY2 VBN VEE elmva_ctl
Xcore VCC INP INN CP CN KP KN T1H T2H T1L T2L IY1 IY2 IOP ION VEE elmva_core
Xcas VCC INP INN CP CN KP KN VEE elmva_cas
Xrange T1H T2H T1L T2L RNG RNGB VBN VEE elmva_range
Xbuf VCC IOP ION OUTP OUTN VBN VEE elmva_buf
Xdac VCC S SB M3 M3B M2 M2B M1 M1B M0 M0B IOP ION VBN VEE elmva_dac
Xls_rng VCC VDDD VEE RANGE RNG RNGB elmva_ls
Xls_s VCC VDDD VEE TS S SB elmva_ls
Xls_m3 VCC VDDD VEE TM3 M3 M3B elmva_ls
Xls_m2 VCC VDDD VEE TM2 M2 M2B elmva_ls
Xls_m1 VCC VDDD VEE TM1 M1 M1B elmva_ls
Xls_m0 VCC VDDD VEE TM0 M0 M0B elmva_ls
.ends elmva
