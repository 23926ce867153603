// ----------------------------------------------------------------------------
// lacmix.va   behavioural view of the downconversion mixer macro
// ----------------------------------------------------------------------------
// Compiled by OpenVAF. Continuous time only: no events, no cross, timer,
// transition, idtmod or absdelay, so the wake-up runs on four state nodes.
//
// Signal path, per side (p and n are antiphase copies; a differential figure is p - n):
//   RF port     RFP -- rin/2 -- lin/2 -- g_p -- 2 cin -- VSS             (the input network)
//   Gm          i_d = b gm vsat tanh(v_g / vsat),  v_g = V(g_p) - V(g_n) (differential current)
//   fold node   i_d/2 into x_p, with the fold tank lf (series rlf) and cf, and the
//               switches' input conductance gsw to VSS:  i_sw = gsw V(x_p)
//   switching   i_c = kc isat tanh(i_sw / isat) tanh(V(LOP, LON) / vlo) (commutated current:
//               the switches' own compression, the commutation width and its efficiency)
//   IF load     i_c out of IFP, into IFN; each pin has rd/2 to its common mode
//               m (vcm +- vos/2), and cd stands across the pins          (the IF pole, R || C)
//   supply      I(VDD) = b idd + ipd
//
// Power-down and wake-up. en is 1 with PD low and 0 with PD high (a smooth step at
// VDD/2). Four states follow it:
//   b    the bias core: its start-up p charges as tstart dp/dt = 2 - p, and the core
//        snaps on as p passes 1, b = tanh((p - 1) / bwidth) scaled to run from 0 to 1
//   a    the wake-up assist's timer: rises at b (2 - a) / tassist; the assist sinks
//        iassist from VG while a < 1, which delivers iassist tassist ln 2 whatever
//        the bias does
//   x    VG's drop under VDD across cvg, pulled by the assist and by the OTA's sink
//        ibal + iloop tanh((cmref - c) / vsense), both scaled by b
//   c    the common mode as the OTA senses it, m vcm behind a lag tsense that
//        stands for the OTA's recovery from its slew
// The IF common mode m vcm follows x as the quad's does with the LO running: a ramp
// from xon with a knee of width xw, m = 1 at xop. The loop slews at the OTA's full
// sink until c nears cmref. The common mode itself sees no capacitor, as the IF
// pins' own capacitance to VSS is small. With PD high every state decays in tpd.
// The parameters are fitted at each corner from block runs (model/fit.py); the
// defaults below are the tt fit's, rounded (`signoff sim signoff/lacmix.toml model --corner tt`,
// extracted core), for a first simulation only: each corner's own card is
// lacmix_CORNER.model in its run folder.
`include "disciplines.vams"
`include "constants.vams"

module lacmix(VDD, VSS, PD, RFP, RFN, LOP, LON, IFP, IFN);
    inout VDD, VSS, PD, RFP, RFN, LOP, LON, IFP, IFN;
    electrical VDD, VSS, PD, RFP, RFN, LOP, LON, IFP, IFN;
    // gate and fold nodes, inductor branch currents (1 V = 1 A), wake-up states
    electrical g_p, g_n, x_p, x_n, kin_p, kin_n, kf_p, kf_n;
    electrical bias, assist, vgdrop, sensed;

    // RF port, series R, L, C
    parameter real rin     = 107.9    from (0:inf);   // ohm
    parameter real lin     = 12.8e-9  from (0:inf);   // H
    parameter real cin     = 0.342e-12 from (0:inf);  // F
    // transconductance and its compression
    parameter real gm      = 6.17e-3  from [0:inf);   // S, differential
    parameter real vsat    = 1.15     from (0:inf);   // V
    // fold tank and switch input, per side
    parameter real lf      = 13.5e-9  from (0:inf);   // H
    parameter real rlf     = 20.8     from [0:inf);   // ohm, Q = 10
    parameter real cf      = 0.345e-12 from [0:inf);  // F
    parameter real gsw     = 4.21e-3  from (0:inf);   // S
    // switching function
    parameter real vlo     = 0.242    from (0:inf);   // V, at the LO pins
    parameter real kc      = 0.984    from (0:inf);
    parameter real isat    = 1.61e-3  from (0:inf);   // A
    // IF load, common mode and offset
    parameter real rd      = 1051.0   from (0:inf);   // ohm, differential
    parameter real cd      = 5.57e-12 from [0:inf);   // F, differential
    parameter real vcm     = 0.259;                   // V
    parameter real vos     = 0.0;                     // V
    // LO port, per side
    parameter real rlo     = 2796.0   from (0:inf);   // ohm
    parameter real clo     = 0.274e-12 from [0:inf);  // F
    // supply and power-down
    parameter real idd     = 2.73e-3  from [0:inf);   // A
    parameter real ipd     = 16.7e-9  from [0:inf);   // A
    parameter real vpdw    = 0.02     from (0:inf);   // V, PD threshold width
    // output noise, per IF pin
    parameter real sif     = 2.82e-22 from [0:inf);   // A^2/Hz
    // bias start-up
    parameter real tstart  = 73e-9    from (0:inf);   // s
    parameter real bwidth  = 0.034    from (0:inf);
    // wake-up assist
    parameter real iassist = 59e-6    from [0:inf);   // A
    parameter real tassist = 76e-9    from (0:inf);   // s
    // VG and the common-mode loop
    parameter real cvg     = 15.6e-12 from (0:inf);   // F
    parameter real iloop   = 22.9e-6  from (0:inf);   // A
    parameter real ibal    = 5.6e-6;                  // A
    parameter real cmref   = 0.241;                   // V
    parameter real vsense  = 0.071    from (0:inf);   // V
    parameter real tsense  = 12.3e-9  from (0:inf);   // s
    parameter real xop     = 0.350    from (0:inf);   // V
    parameter real xon     = 0.229;                   // V
    parameter real xw      = 0.062    from (0:inf);   // V
    // Power-down entry is not measured by any bench: every state falls in tpd.
    parameter real tpd     = 5e-9     from (0:inf);   // s

    // ln(1 + exp(u)) without overflow
    analog function real softplus;
        input u;
        real u;
        begin
            if (u > 30.0)
                softplus = u;
            else
                softplus = ln(1.0 + exp(u));
        end
    endfunction

    real en, vg, id, isw, s, ic, p, b, a, x, pull, gate, m;

    analog begin
        en = 0.5 * (1.0 - tanh((V(PD, VSS) - 0.5 * V(VDD, VSS)) / vpdw));

        // bias core: the start-up charges toward 2, the core snaps on at 1
        p = V(bias);
        I(bias) <+ tstart * ddt(V(bias)) - en * (2.0 - p) + (1.0 - en) * p * tstart / tpd;
        b = (tanh((p - 1.0) / bwidth) + tanh(1.0 / bwidth)) / (2.0 * tanh(1.0 / bwidth));

        // assist timer
        a = V(assist);
        I(assist) <+ tassist * ddt(V(assist)) - en * b * (2.0 - a) + (1.0 - en) * a * tassist / tpd;
        gate = 0.5 * (1.0 - tanh((a - 1.0) / 0.02));

        // IF common mode against VG's drop
        x = V(vgdrop);
        m = softplus((x - xon) / xw) / softplus((xop - xon) / xw);

        // VG drop
        I(sensed) <+ tsense * ddt(V(sensed)) + V(sensed) - m * vcm;
        pull = ibal + iloop * tanh((cmref - V(sensed)) / vsense);
        I(vgdrop) <+ cvg * ddt(V(vgdrop)) - b * (pull + iassist * gate) + (1.0 - en) * x * cvg / tpd;

        // input network
        I(RFP, g_p) <+ V(kin_p);
        I(kin_p) <+ V(kin_p) * rin / 2 + ddt(V(kin_p) * lin / 2) - V(RFP, g_p);
        I(g_p, VSS) <+ ddt(2 * cin * V(g_p, VSS));
        I(RFN, g_n) <+ V(kin_n);
        I(kin_n) <+ V(kin_n) * rin / 2 + ddt(V(kin_n) * lin / 2) - V(RFN, g_n);
        I(g_n, VSS) <+ ddt(2 * cin * V(g_n, VSS));

        // transconductance
        vg = V(g_p, g_n);
        id = b * gm * vsat * tanh(vg / vsat);

        // fold nodes
        I(VSS, x_p) <+ 0.5 * id;
        I(VSS, x_n) <+ -0.5 * id;
        I(x_p, VSS) <+ V(kf_p);
        I(kf_p) <+ V(kf_p) * rlf + ddt(V(kf_p) * lf) - V(x_p, VSS);
        I(x_n, VSS) <+ V(kf_n);
        I(kf_n) <+ V(kf_n) * rlf + ddt(V(kf_n) * lf) - V(x_n, VSS);
        I(x_p, VSS) <+ ddt(cf * V(x_p, VSS)) + gsw * V(x_p, VSS);
        I(x_n, VSS) <+ ddt(cf * V(x_n, VSS)) + gsw * V(x_n, VSS);
        isw = 0.5 * gsw * V(x_p, x_n);

        // switching
        s = tanh(V(LOP, LON) / vlo);
        ic = kc * isat * tanh(isw / isat) * s;

        // IF load
        I(IFP, VSS) <+ (V(IFP, VSS) - m * (vcm + 0.5 * vos)) * 2 / rd + ic;
        I(IFN, VSS) <+ (V(IFN, VSS) - m * (vcm - 0.5 * vos)) * 2 / rd - ic;
        I(IFP, IFN) <+ ddt(cd * V(IFP, IFN));
        I(IFP, VSS) <+ white_noise(sif, "if_p");
        I(IFN, VSS) <+ white_noise(sif, "if_n");

        // LO port
        I(LOP, VSS) <+ V(LOP, VSS) / rlo + ddt(clo * V(LOP, VSS));
        I(LON, VSS) <+ V(LON, VSS) / rlo + ddt(clo * V(LON, VSS));

        // supply
        I(VDD, VSS) <+ b * idd + ipd;
    end
endmodule
