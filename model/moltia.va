// moltia channel macromodel

`include "disciplines.vams"
`include "constants.vams"

module moltia_va(VDD, VSS, IREF, IN, OUT, VCTRL);
    inout VDD, VSS, IREF, IN, OUT, VCTRL;
    electrical VDD, VSS, IREF, IN, OUT, VCTRL;
    electrical X, D, G2, S2, G8;

    // supply and reference
    parameter real idd = 600e-6 from [0:inf);
    parameter real giref = 10e-6 from (0:inf);

    // first stage
    parameter real c1 = 100e-15 from (0:inf);
    parameter real c2 = 2.6e-12 from (0:inf);
    parameter real cin = 100e-15 from [0:inf);
    parameter real rpr = 300e6 from (0:inf);
    parameter real gm1 = 0.5e-3 from (0:inf);
    parameter real gx = 20e-9 from [0:inf);
    parameter real vin0 = 2.5 from (0:inf);
    parameter real xhi = 0.12 from (0:inf);
    parameter real xlo = 0.5 from (0:inf);

    // replica into the diode load
    parameter real gmr = 0.5e-3 from (0:inf);
    parameter real gm4 = 125e-6 from (0:inf);
    parameter real cd = 100e-15 from [0:inf);
    parameter real vd0 = 1.46 from (0:inf);

    // follower and gain pin
    parameter real cc = 1.5e-12 from (0:inf);
    parameter real cg = 1.5e-12 from [0:inf);
    parameter real cgs = 0 from [0:inf);
    parameter real rg2 = 30e6 from (0:inf);
    parameter real a = 0.85 from (0:1];
    parameter real ro = 450 from (0:inf);
    parameter real cs2 = 1e-12 from [0:inf);
    parameter real beta7 = 5e-3 from [0:inf);
    parameter real vth7 = 0.9 from (-inf:inf);
    parameter real theta7 = 0.1 from [0:inf);
    parameter real nvt7 = 0.035 from (0:inf);

    // drive stage
    parameter real cc3 = 2.2e-12 from (0:inf);
    parameter real cg8 = 0.5e-12 from [0:inf);
    parameter real rg8 = 30e6 from (0:inf);
    parameter real gm8 = 4e-3 from [0:inf);
    parameter real gout = 100e-6 from (0:inf);
    parameter real cout = 100e-15 from [0:inf);
    parameter real vout0 = 2.1 from (0:inf);
    parameter real outhi = 3.3 from (0:inf);
    parameter real outlo = 0.9 from (0:inf);

    // clamp sharpness
    parameter real gclamp = 1e-3 from (0:inf);
    parameter real vknee = 5e-3 from (0:inf);

    real i1, iclamp, g7, vov7, i8, i8high, i8low;

    // smooth max(u, 0)
    analog function real softplus;
        input u, w;
        real u, w;
        begin
            if (u > 40 * w)
                softplus = u;
            else
                softplus = w * ln(1 + exp(u / w));
        end
    endfunction

    analog begin
        // bias and supply current
        I(VDD, VSS) <+ idd;
        I(IREF, VSS) <+ giref * V(IREF, VSS);

        // input node and feedback network
        I(IN, VSS) <+ cin * ddt(V(IN, VSS));
        I(IN, X) <+ c1 * ddt(V(IN, X)) + V(IN, X) / rpr;

        // M1 into X, with C2 and the cascoded sink
        i1 = gm1 * (vin0 - V(IN, VSS));
        iclamp = gclamp * (softplus(V(X, VSS) - vin0 - xhi, vknee)
                           - softplus(vin0 - xlo - V(X, VSS), vknee));
        I(VSS, X) <+ i1;
        I(X, VSS) <+ iclamp + c2 * ddt(V(X, VSS)) + gx * (V(X, VSS) - vin0);

        // replica into 1/gm4
        // M1r has its own cascode, so it follows the gate at IN also while X is clipped.
        I(VSS, D) <+ gmr * (vin0 - V(IN, VSS));
        I(D, VSS) <+ gm4 * (V(D, VSS) - vd0) + cd * ddt(V(D, VSS));

        // follower gate through Cc, biased by its pseudo-resistor
        I(D, G2) <+ cc * ddt(V(D, G2));
        I(G2, VSS) <+ cg * ddt(V(G2, VSS)) + V(G2, VSS) / rg2;

        // follower gate to its source
        I(G2, S2) <+ cgs * ddt(V(G2, S2));

        // follower output, gain a and resistance ro
        I(S2, VSS) <+ (V(S2, VSS) - vd0 - a * V(G2, VSS)) / ro + cs2 * ddt(V(S2, VSS));

        // M7 in triode at zero VDS, conductance set by VCTRL
        vov7 = softplus(V(VCTRL, VSS) - vd0 - vth7, nvt7);
        g7 = beta7 * vov7 / (1 + theta7 * vov7);
        I(D, S2) <+ g7 * V(D, S2);

        // drive gate through Cc3
        I(S2, G8) <+ cc3 * ddt(V(S2, G8));
        I(G8, VSS) <+ cg8 * ddt(V(G8, VSS)) + V(G8, VSS) / rg8;

        // M8 signal current, limited to what takes OUT from outlo to outhi
        i8 = gm8 * V(G8, VSS);
        i8high = gout * (vout0 - outlo);
        i8low = gout * (outhi - vout0);
        i8 = i8 - softplus(i8 - i8high, gout * vknee) + softplus(-i8low - i8, gout * vknee);

        // M8 into RL and the output capacitance
        I(OUT, VSS) <+ i8 + gout * (V(OUT, VSS) - vout0) + cout * ddt(V(OUT, VSS));
    end
endmodule
