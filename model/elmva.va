// ===================================================================================================================
// elmva.va: ELMVA variable-gain IF amplifier, behavioural model
// ===================================================================================================================
// Continuous-time only (OpenVAF): logic pins are read as levels through a smooth threshold, no events.
// The defaults are the model bench's fit at the typical corner (tt, 3.3 V, 27 C) of the circuit after the margins
// step (CI run on 606538f); the bench fits every parameter from block simulations at its own corner (its fit file).

`include "constants.vams"
`include "disciplines.vams"

module elmva_va(INP, INN, OUTP, OUTN, VCTL, RANGE, TS, TM3, TM2, TM1, TM0, EN);
    inout INP, INN, OUTP, OUTN;
    input VCTL, RANGE, TS, TM3, TM2, TM1, TM0, EN;
    electrical INP, INN, OUTP, OUTN, VCTL, RANGE, TS, TM3, TM2, TM1, TM0, EN;
    electrical n_out;                                  // differential output before the buffer, V

    // ---- control law: VCTL -> quad tails --------------------------------------------------------------------
    parameter real v0     = 0.1861    from (0:inf);    // V,  zero point of the control pair (VCREF)
    parameter real vfs    = 0.7156    from (0:inf);    // V,  control full scale
    parameter real kcurv  = -0.0859   from (-0.9:inf); // -,  bend of the pair's law (its VT ln term)
    parameter real pend   = 7.631     from (1:inf);    // -,  sharpness of the pair's end at y = 1
    parameter real vcl    = 0.2003    from (0:inf);    // V,  clamp level (VCLMP)
    parameter real kcl    = 0.00459   from [0:1);      // -,  slope left below the clamp
    parameter real wcl    = 0.0008396 from (0:inf);    // V,  width of the clamp's sharp knee
    parameter real kb     = 0.02912   from [0:1);      // -,  share of the clamp's broad knee
    parameter real wb     = 0.02615   from (0:inf);    // V,  width of the clamp's broad knee
    parameter real dbf    = 0.1187    from [0:1);      // -,  mirror dead band, share of half the pair's tail
    parameter real wdb    = 0.0007245 from (0:inf);    // -,  width of the dead band's knee
    parameter real tg     = 1.079     from (0:inf);    // -,  tail scale: IY1 / IYn per unit of the mirror input
    // ---- gain cell and output ---------------------------------------------------------------------------------
    parameter real iyfs   = 1.981e-3  from (0:inf);    // A,  quad tail at full control (2 IY)
    parameter real vq     = 0.09808   from [0:inf);    // V,  IY Rq, the quad's degeneration at balance
    parameter real a_hi   = 0.1421    from (0:inf);    // V,  A = IX RE + 2 VT, high range
    parameter real a_lo   = 1.445     from (0:inf);    // V,  A, low range
    parameter real a3_hi  = 0.2309    from (0:inf);    // V,  input compression: vin - vin^3 / (3 a3^2), high range
    parameter real a3_lo  = 8.806     from (0:inf);    // V,  input compression, low range
    parameter real zt     = 740.7     from (0:inf);    // Ohm, RL times the open-circuit follower gain
    parameter real fp     = 656e6     from (0:inf);    // Hz, the one pole
    parameter real vocm   = 1.637     from (0:inf);    // V,  output common mode behind rout, right at 2 kohm a side
    parameter real rout   = 29.37     from (0:inf);    // Ohm, each output
    // ---- offset trim ------------------------------------------------------------------------------------------
    parameter real step   = 2.181e-3  from [0:inf);    // V,  output offset per trim code, open circuit
    parameter real vos0   = 0.0;                       // V,  untrimmed output offset
    // ---- input and logic pins ---------------------------------------------------------------------------------
    parameter real rin    = 2.49e3    from (0:inf);    // Ohm, each input to VICM
    parameter real vicm   = 1.913     from (0:inf);    // V,  input common mode
    parameter real vth    = 0.6       from (0:inf);    // V,  logic threshold
    parameter real vsw    = 0.03      from (0:inf);    // V,  logic threshold width
    // ---- power-down (EN low), a level: no enable or disable time --------------------------------------------
    parameter real roff   = 1e9       from (0:inf);    // Ohm, each output in power-down (followers off)
    parameter real rkeep  = 0.8e6     from (0:inf);    // Ohm, each input to VICM in power-down (the keeper)

    real vc, dv, vce, u, yp, t1, t2, a2, fq, rsel, aa, a3, vin, xin, gain;
    real s, m3, m2, m1, m0, code, en;

    analog function real softplus;                     // smooth max(x, 0) with knee width w
        input x, w;
        real x, w;
        softplus = (x / w > 40.0) ? x : w * ln(1.0 + exp(x / w));
    endfunction

    analog function real level;                        // logic level 0..1, smooth threshold
        input v, th, w;
        real v, th, w;
        level = 0.5 * (1.0 + tanh((v - th) / w));
    endfunction

    analog function real pair;                         // one quad pair's transconductance share
        input t, a, q;
        real t, a, q;
        pair = t / (a + t * q);
    endfunction

    analog begin
        // ---- control law
        vc   = V(VCTL);
        dv   = vc - vcl;
        vce  = vcl + kcl * dv + (1.0 - kcl - kb) * softplus(dv, wcl)  // clamp below VCLMP
               + kb * softplus(dv, wb);
        u    = max((vce - v0) / vfs, 1e-9);
        u    = u * (1.0 + kcurv * u) / (1.0 + kcurv);                  // pair's bend
        yp   = u / pow(1.0 + pow(u, pend), 1.0 / pend);                // pair's end, y -> 1
        t1   = tg * softplus(1.0 + yp - dbf, wdb);                     // IY1 / IYn
        t2   = tg * softplus(1.0 - yp - dbf, wdb);                     // IY2 / IYn

        // ---- gain cell: diodes and degenerated quad, exact at t1 = 2, t2 = 0
        a2   = 2.0 * $vt;
        fq   = (pair(t1, a2, vq) - pair(t2, a2, vq)) * (a2 + 2.0 * vq) / 2.0;
        rsel = level(V(RANGE), vth, vsw);
        aa   = 1.0 / (rsel / a_hi + (1.0 - rsel) / a_lo);
        a3   = 1.0 / (rsel / a3_hi + (1.0 - rsel) / a3_lo);
        vin  = V(INP, INN);
        xin  = a3 * tanh(vin / a3);                                    // input stage's third-order term
        gain = zt * iyfs * fq / aa;

        // ---- trim code c = (TS ? -1 : 1) * TM
        s    = level(V(TS),  vth, vsw);
        m3   = level(V(TM3), vth, vsw);
        m2   = level(V(TM2), vth, vsw);
        m1   = level(V(TM1), vth, vsw);
        m0   = level(V(TM0), vth, vsw);
        code = (1.0 - 2.0 * s) * (8.0 * m3 + 4.0 * m2 + 2.0 * m1 + m0);

        // ---- power-down: EN low takes the output to zero and the pins to their power-down impedances
        en   = level(V(EN), vth, vsw);

        // ---- one pole on the differential output: V(n_out) + tau dV(n_out)/dt = target
        I(n_out) <+ V(n_out) - en * (gain * xin + step * code + vos0);
        I(n_out) <+ ddt(V(n_out) / (`M_TWO_PI * fp));

        // ---- pins
        I(OUTP) <+ (V(OUTP) - en * (vocm + 0.5 * V(n_out))) * (en / rout + (1.0 - en) / roff);
        I(OUTN) <+ (V(OUTN) - en * (vocm - 0.5 * V(n_out))) * (en / rout + (1.0 - en) / roff);
        I(INP)  <+ (V(INP) - vicm) * (en / rin + (1.0 - en) / rkeep);
        I(INN)  <+ (V(INN) - vicm) * (en / rin + (1.0 - en) / rkeep);
    end
endmodule
