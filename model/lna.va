// Behavioural model of the two-range 28 GHz LNA, small and large signal.

`include "constants.vams"
`include "disciplines.vams"

module lna_model(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;
    electrical a1, pi1, n1, n2, ret, dec, top, b4, a4, pi4, c5;

    // MODE
    parameter real mode = 0 from [0:1];             // 0 high gain, 1 low gain
    parameter real lg_share = 0.2 from (0:1];       // share of stage 1's current that reaches n1 in low gain

    // STAGE 1
    parameter real r1 = 50 from [0:inf);            // input match, series real part
    parameter real l1 = 1n from (0:inf);            // input match, series inductance
    parameter real c1 = 100f from (0:inf);          // input match, series capacitance; its voltage drives the stage
    parameter real gm1 = 0.1 from (0:inf);          // high-gain current into n1 per volt on c1
    parameter real imax1 = 10m from (0:inf);        // compression: largest current of the tanh
    parameter real vn1 = 0 from [0:inf);            // input noise voltage, V^2/Hz

    // INTERSTAGE
    parameter real g1 = 1m from [0:inf);            // n1 shunt conductance
    parameter real cn1 = 100f from [0:inf);         // n1 shunt capacitance
    parameter real g2 = 1m from [0:inf);            // n2 shunt conductance
    parameter real cn2 = 100f from [0:inf);         // n2 shunt capacitance
    parameter real cc = 50f from [0:inf);           // bridge between n1 and n2
    parameter real lcoil = 140p from (0:inf);       // each coil of the pair
    parameter real mcoil = 50p;                     // mutual inductance, positive coupling
    parameter real rcoil = 2 from [0:inf);          // series loss of each coil
    parameter real rm = 4 from [0:inf);             // common return resistance
    parameter real ldec = 1p from [0:inf);          // common return inductance, route and decoupling
    parameter real cdec = 4p from (0:inf);          // vcoil decoupling capacitance
    parameter real ct = 100f from (0:inf);          // tap onto Q4's base

    // STAGE 2
    parameter real r4 = 10 from [0:inf);            // Q4's input, series real part
    parameter real l4 = 10p from [0:inf);           // Q4's input, series inductance
    parameter real c4 = 400f from (0:inf);          // Q4's input, series capacitance; its voltage drives the stage
    parameter real gm2 = 0.1 from (0:inf);          // current into c5 per volt on c4
    parameter real imax2 = 10m from (0:inf);        // compression: largest current of the tanh
    parameter real vn2 = 0 from [0:inf);            // noise voltage at Q4's base, V^2/Hz

    // OUTPUT MATCH
    parameter real g5 = 5m from [0:inf);            // c5 shunt conductance, output noise lies in vn2
    parameter real cn5 = 50f from [0:inf);          // c5 shunt capacitance
    parameter real lout = 420p from (0:inf);        // shunt coil to the decoupled rail
    parameter real rout = 6 from [0:inf);           // its series loss
    parameter real cout = 70f from (0:inf);         // series arm to rfout

    real share, fourkt;

    branch (rfin, a1) source;
    branch (a1, pi1) inputcoil;
    branch (n1, ret) coil1;
    branch (n2, ret) coil2;
    branch (ret, dec) common;
    branch (dec, top) route;
    branch (b4, a4) base;
    branch (a4, pi4) basecoil;
    branch (c5, vss) outcoil;

    analog begin
        share = (mode > 0.5) ? lg_share : 1.0;
        fourkt = 4 * `P_K * $temperature;

        // STAGE 1
        V(source) <+ r1 * I(source) + white_noise(vn1, "stage1");
        V(inputcoil) <+ l1 * ddt(I(inputcoil));
        I(pi1, vss) <+ c1 * ddt(V(pi1, vss));
        I(n1, vss) <+ share * imax1 * tanh(gm1 * V(pi1, vss) / imax1);

        // INTERSTAGE
        I(n1, vss) <+ g1 * V(n1, vss) + cn1 * ddt(V(n1, vss)) + white_noise(fourkt * g1, "n1");
        I(n2, vss) <+ g2 * V(n2, vss) + cn2 * ddt(V(n2, vss)) + white_noise(fourkt * g2, "n2");
        I(n1, n2) <+ cc * ddt(V(n1, n2));
        V(coil1) <+ rcoil * I(coil1) + ddt(lcoil * I(coil1) + mcoil * I(coil2)) + white_noise(fourkt * rcoil, "coil1");
        V(coil2) <+ rcoil * I(coil2) + ddt(lcoil * I(coil2) + mcoil * I(coil1)) + white_noise(fourkt * rcoil, "coil2");
        V(common) <+ rm * I(common) + white_noise(fourkt * rm, "rm");
        V(route) <+ ldec * ddt(I(route));
        I(top, vss) <+ cdec * ddt(V(top, vss));
        I(n2, b4) <+ ct * ddt(V(n2, b4));

        // STAGE 2
        V(base) <+ r4 * I(base) + white_noise(vn2, "stage2");
        V(basecoil) <+ l4 * ddt(I(basecoil));
        I(pi4, vss) <+ c4 * ddt(V(pi4, vss));
        I(c5, vss) <+ imax2 * tanh(gm2 * V(pi4, vss) / imax2);

        // OUTPUT MATCH
        I(c5, vss) <+ g5 * V(c5, vss) + cn5 * ddt(V(c5, vss));
        V(outcoil) <+ rout * I(outcoil) + lout * ddt(I(outcoil));
        I(c5, rfout) <+ cout * ddt(V(c5, rfout));
    end
endmodule
