// ----------------------------------------------------------------------------
// lrc_filter.va : elliptic leapfrog filter as element equations
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// Bank switches, device and wire parasitics and the common-mode feedback are
// left out. Each op-amp sets its own output common mode to vcm.

// ----------------------------------------------------------------------------
// Integrator
// ----------------------------------------------------------------------------
// The state node carries the op-amp's unlimited differential output, so its
// first line is the single pole driven by the tanh input stage. The phase
// lead is written in voltage form, which lets rlead = 0 short it.

`define INTEGRATOR(sump, sumn, leadp, leadn, outp, outn, state) \
    I(state)       <+ V(state) - a0 * vin_lin * tanh(V(sump, sumn) / vin_lin); \
    I(state)       <+ ddt(tau * V(state)); \
    V(outp)        <+ vcm + 0.5 * vout_max * tanh(V(state) / vout_max); \
    V(outn)        <+ vcm - 0.5 * vout_max * tanh(V(state) / vout_max); \
    V(sump, leadp) <+ r_c * I(sump, leadp); \
    V(sumn, leadn) <+ r_c * I(sumn, leadn); \
    I(leadp, outn) <+ ddt(c_int * V(leadp, outn)); \
    I(leadn, outp) <+ ddt(c_int * V(leadn, outp));

module lrc_filter_va(inp, inn, outp, outn);

    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;

    // summing, lead and output nodes
    electrical s1p, s1n, l1p, l1n, o1p, o1n;
    electrical s2p, s2n, l2p, l2n, o2p, o2n;
    electrical s3p, s3n, l3p, l3n;

    // op-amp states
    electrical x1, x2, x3;

    // A fractional code is accepted, so that a search can solve for the
    // unrounded code of a corner.
    (* type="instance" *) parameter real code     = 6       from [0:15];
    (* type="instance" *) parameter real a0       = 1000    from (0:inf);
    (* type="instance" *) parameter real gbw      = 80e6    from (0:inf);
    (* type="instance" *) parameter real rspread  = 1.0     from (0:inf);
    (* type="instance" *) parameter real cspread  = 1.0     from (0:inf);
    (* type="instance" *) parameter real vcm      = 0.9     from [0:1.8];

    // Far above the corner an integrator's feedback is R_c alone, so each
    // coupling bank drives the other integrator's output with a gain of
    // s C_c R_c, and int1 and int3 close a loop that reaches unity near
    // 700 MHz. A transient with gbw of 1 GHz or more oscillates there, which
    // no AC analysis shows. Transients of ideal op-amps set rlead = 0.
    (* type="instance" *) parameter real rlead    = 362.76  from [0:inf);

    // vin_lin is I_tail/gm of the input pair, 0.112 V at the tt operating
    // point of benches/filter.sp, so the input stage saturates at the tail
    // current. vout_max is twice the 0.72 V that each output can swing about
    // vcm there before the output devices leave saturation (vdsat 0.19 V and
    // 0.17 V).
    (* type="instance" *) parameter real vin_lin  = 0.112   from (0:inf);
    (* type="instance" *) parameter real vout_max = 1.44    from (0:inf);

    real r_in, r_1, r_21, r_12, r_c, c_int, c_cpl, tau;

    analog begin

        // element values at tt and 27 C
        r_in  = 7009.8  * rspread;                  // R1/2, 0 dB from the pins
        r_1   = 14015.7 * rspread;                  // R1, both terminations
        r_21  = 9536.2  * rspread;                  // R1/1.47
        r_12  = 11685.0 * rspread;                  // 1.47 R2
        r_c   = rlead   * rspread;                  // phase lead
        c_int = (15 + code) * 237.62e-15 * cspread; // bank, 15 fixed units
        c_cpl = (15 + code) * 29.80e-15  * cspread; // coupling bank
        tau   = a0 / (`M_TWO_PI * gbw);

        // integrators
        `INTEGRATOR(s1p, s1n, l1p, l1n, o1p,  o1n,  x1)
        `INTEGRATOR(s2p, s2n, l2p, l2n, o2p,  o2n,  x2)
        `INTEGRATOR(s3p, s3n, l3p, l3n, outp, outn, x3)

        // into int1
        I(inp,  s1p)  <+ V(inp,  s1p) / r_in;
        I(inn,  s1n)  <+ V(inn,  s1n) / r_in;
        I(o1p,  s1n)  <+ V(o1p,  s1n) / r_1;
        I(o1n,  s1p)  <+ V(o1n,  s1p) / r_1;
        I(o2p,  s1n)  <+ V(o2p,  s1n) / r_21;
        I(o2n,  s1p)  <+ V(o2n,  s1p) / r_21;
        I(s1p,  outp) <+ ddt(c_cpl * V(s1p, outp));
        I(s1n,  outn) <+ ddt(c_cpl * V(s1n, outn));

        // into int2
        I(o1p,  s2p)  <+ V(o1p,  s2p) / r_12;
        I(o1n,  s2n)  <+ V(o1n,  s2n) / r_12;
        I(outp, s2n)  <+ V(outp, s2n) / r_12;
        I(outn, s2p)  <+ V(outn, s2p) / r_12;

        // into int3
        I(o2p,  s3p)  <+ V(o2p,  s3p) / r_21;
        I(o2n,  s3n)  <+ V(o2n,  s3n) / r_21;
        I(outp, s3n)  <+ V(outp, s3n) / r_1;
        I(outn, s3p)  <+ V(outn, s3p) / r_1;
        I(s3p,  o1p)  <+ ddt(c_cpl * V(s3p, o1p));
        I(s3n,  o1n)  <+ ddt(c_cpl * V(s3n, o1n));
    end

endmodule
