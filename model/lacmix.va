// lacmix: behavioural view of the downconversion mixer macro, for an SoC designer's
// simulation in place of the transistors (compiled by OpenVAF; lacmix specification,
// part 1). Ports as the macro's. Continuous time only: no events, no cross, timer,
// transition, idtmod or absdelay.
//
// Signal path, per side (p and n are antiphase copies; a differential figure is p - n):
//   RF port     RFP -- rin/2 -- lin/2 -- g_p -- 2 cin -- VSS             (the input network)
//   Gm          i_d = gm vsat tanh(v_g / vsat),  v_g = V(g_p) - V(g_n)   (differential current)
//   fold node   i_d/2 into x_p, with the fold tank lf (series rlf) and cf, and the
//               switches' input conductance gsw to VSS:  i_sw = gsw V(x_p)
//   switching   i_c = kc isat tanh(i_sw / isat) tanh(V(LOP, LON) / vlo) (commutated current:
//               the switches' own compression, the commutation width and its efficiency)
//   IF load     i_c out of IFP, into IFN; each pin has rd/2 || 2 cd to its common mode
//               vcm +- vos/2                                             (the IF pole, R || C)
//   supply      I(VDD) = en idd + ipd
// en is 1 with PD low and 0 with PD high (a smooth step at VDD/2). The parameters are
// fitted at each corner from block runs (model/fit.py); the defaults below are the
// tt fit's, rounded (the sign-off run of the model bench at tt, extracted core), for a
// first simulation only: each corner's own card is lacmix_CORNER.model in its run folder.
`include "disciplines.vams"
`include "constants.vams"

module lacmix(VDD, VSS, PD, RFP, RFN, LOP, LON, IFP, IFN);
    inout VDD, VSS, PD, RFP, RFN, LOP, LON, IFP, IFN;
    electrical VDD, VSS, PD, RFP, RFN, LOP, LON, IFP, IFN;
    // internal nodes: gate nodes, fold nodes, and the branch currents (1 V = 1 A)
    // of the input and tank inductors
    electrical g_p, g_n, x_p, x_n, kin_p, kin_n, kf_p, kf_n;

    // RF port: differential series R, L, C (fitted to the input impedance over the band)
    parameter real rin = 109.0 from (0:inf);    // ohm
    parameter real lin = 12.6e-9 from (0:inf);  // H
    parameter real cin = 0.347e-12 from (0:inf); // F
    // transconductance on the gate capacitor's voltage, and its compression
    parameter real gm = 6.33e-3 from [0:inf);   // S, differential current per differential voltage
    parameter real vsat = 1.14 from (0:inf);    // V
    // fold tank and the switches' input, per side
    parameter real lf = 13.5e-9 from (0:inf);   // H
    parameter real rlf = 20.8 from [0:inf);     // ohm, the inductors' series loss (Q = 10)
    parameter real cf = 0.361e-12 from [0:inf); // F
    parameter real gsw = 5.23e-3 from (0:inf);  // S
    // switching function
    parameter real vlo = 0.303 from (0:inf);    // V, at the LO pins
    parameter real kc = 1.017 from (0:inf);     // commutation efficiency
    parameter real isat = 2.58e-3 from (0:inf); // A, the switches' compression
    // IF load, differential R || C, and its common mode and offset
    parameter real rd = 1045.0 from (0:inf);    // ohm
    parameter real cd = 5.50e-12 from [0:inf);  // F
    parameter real vcm = 0.353;                 // V
    parameter real vos = 0.0;                   // V, static differential output offset
    // LO port, per side to VSS
    parameter real rlo = 2817.0 from (0:inf);   // ohm
    parameter real clo = 0.274e-12 from [0:inf); // F
    // supply and power-down
    parameter real idd = 3.17e-3 from [0:inf);  // A, active
    parameter real ipd = 12.4e-9 from [0:inf);  // A, powered down
    parameter real vpdw = 0.02 from (0:inf);    // V, width of the PD threshold
    // excess output noise: per IF pin, a white current (A^2/Hz) into its load
    parameter real sif = 3.65e-22 from [0:inf);  // A^2/Hz

    real en, vg, id, isw, s, ic;

    analog begin
        en = 0.5 * (1.0 - tanh((V(PD, VSS) - 0.5 * V(VDD, VSS)) / vpdw));

        // input network: each side rin/2 in series with lin/2 from the pin to g, and 2 cin to VSS
        I(RFP, g_p) <+ V(kin_p);
        I(kin_p) <+ V(kin_p) * rin / 2 + ddt(V(kin_p) * lin / 2) - V(RFP, g_p);
        I(g_p, VSS) <+ ddt(2 * cin * V(g_p, VSS));
        I(RFN, g_n) <+ V(kin_n);
        I(kin_n) <+ V(kin_n) * rin / 2 + ddt(V(kin_n) * lin / 2) - V(RFN, g_n);
        I(g_n, VSS) <+ ddt(2 * cin * V(g_n, VSS));

        // transconductance, compressing as tanh
        vg = V(g_p, g_n);
        id = en * gm * vsat * tanh(vg / vsat);

        // fold nodes: the drain current in, the tank and the switches' input to VSS
        I(VSS, x_p) <+ 0.5 * id;
        I(VSS, x_n) <+ -0.5 * id;
        I(x_p, VSS) <+ V(kf_p);
        I(kf_p) <+ V(kf_p) * rlf + ddt(V(kf_p) * lf) - V(x_p, VSS);
        I(x_n, VSS) <+ V(kf_n);
        I(kf_n) <+ V(kf_n) * rlf + ddt(V(kf_n) * lf) - V(x_n, VSS);
        I(x_p, VSS) <+ ddt(cf * V(x_p, VSS)) + gsw * V(x_p, VSS);
        I(x_n, VSS) <+ ddt(cf * V(x_n, VSS)) + gsw * V(x_n, VSS);
        isw = 0.5 * gsw * V(x_p, x_n);

        // switching: the quad steers each side's current by the sign of the LO
        s = tanh(V(LOP, LON) / vlo);
        ic = kc * isat * tanh(isw / isat) * s;

        // IF load: each pin rd/2 || 2 cd to its common mode; ic out of IFP and into IFN
        I(IFP, VSS) <+ (V(IFP, VSS) - en * (vcm + 0.5 * vos)) * 2 / rd + ddt(2 * cd * V(IFP, VSS)) + ic;
        I(IFN, VSS) <+ (V(IFN, VSS) - en * (vcm - 0.5 * vos)) * 2 / rd + ddt(2 * cd * V(IFN, VSS)) - ic;
        I(IFP, VSS) <+ white_noise(sif, "if_p");
        I(IFN, VSS) <+ white_noise(sif, "if_n");

        // LO port
        I(LOP, VSS) <+ V(LOP, VSS) / rlo + ddt(clo * V(LOP, VSS));
        I(LON, VSS) <+ V(LON, VSS) / rlo + ddt(clo * V(LON, VSS));

        // supply: active current while enabled, leakage always; PD draws nothing
        I(VDD, VSS) <+ en * idd + ipd;
    end
endmodule
