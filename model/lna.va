// Behavioural model of the two-range 28 GHz LNA on its mounting, small and large signal.

`include "constants.vams"
`include "disciplines.vams"

module lna_model(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;
    electrical a1, pi1, d1, bounce_emf, bounce, n1, n2, ret, vcoil, core_vss, core_vss2, core_vcc, decap, tie, bias;
    electrical b4, a4, pi4, d4, c5, vout;
    electrical sense_vss, sense_rate, sense_n1, sense_c5, sense_q4, sense1, sense2;

    // MODE
    parameter real mode = 0 from [0:1];             // 0 high gain, 1 low gain
    parameter real lg_share = 0.2 from (0:1];       // share of stage 1's current that reaches n1 in low gain

    // MOUNTING
    // vss is the bench's plane. The core's own grounds and supply reach it through these.
    parameter real rstrap = 0.1 from [0:inf);       // core vss strap
    parameter real lstrap = 20p from [0:inf);
    parameter real rstrap2 = 0.1 from [0:inf);      // core vss2 strap
    parameter real lstrap2 = 20p from [0:inf);
    parameter real rfeed = 0.1 from [0:inf);        // vcc feed from the supply
    parameter real lfeed = 20p from [0:inf);
    parameter real rsupply = 0.1 from [0:inf);      // supply decoupling from vcc to vss2
    parameter real csupply = 4p from (0:inf);
    parameter real rgg = 0.05 from [0:inf);         // Cgg, the tie from the core's vss to its vss2
    parameter real cgg = 4p from (0:inf);
    parameter real rbias = 20 from [0:inf);         // the rest of the core from its vss to vcc
    parameter real cbias = 0.3p from (0:inf);

    // COUPLINGS
    // Each coupling X is X_g + s X_c at 28 GHz, and acts through a copy of its control that rolls
    // off with tau_coupling above the band. Without the roll-off the loop through vss2 kept gain
    // far above the band and oscillated.
    parameter real tau_coupling = 1.6p from [0:inf);

    // STAGE 1
    parameter real r1 = 50 from [0:inf);            // input match, series real part, high gain
    parameter real l1 = 1n from (0:inf);            // input match, series inductance
    parameter real c1 = 100f from (0:inf);          // input match, series capacitance; its voltage drives the stage
    parameter real lg_r1 = 50 from [0:inf);         // the same in low gain
    parameter real lg_l1 = 1n from (0:inf);
    parameter real lg_c1 = 100f from (0:inf);
    parameter real gm1 = 0.1 from (0:inf);          // stage current per volt on c1
    parameter real tau1 = 0 from [0:inf);           // transit lag of the stage current
    parameter real lg_tau1 = 0 from [0:inf);        // the same in low gain, with the phase of the share
    parameter real imax1 = 10m from (0:inf);        // compression: largest current of the tanh
    parameter real vn1 = 0 from [0:inf);            // input noise voltage, V^2/Hz

    // Couplings of stage 1
    // The bounce of the core's vss reaches stage 1's control: in the blocks, n1's current per volt
    // on vss2 follows the mode's share. It drives a copy of the input loop with an EMF of
    // bounce_g + s bounce_c + s^2 bounce_s2 per volt on the core's vss.
    parameter real bounce_g = 0, bounce_c = 0, bounce_s2 = 0;
    parameter real base1_g = 0, base1_c = 0;        // cascode base current into the core's vss per ampere of stage 1
    parameter real lg_base1_g = 0, lg_base1_c = 0;  // the same in low gain
    parameter real cascode_g = 0, cascode_c = 0;    // current into n1 per volt on the core's vss, besides the bounce
    parameter real input_g = 0, input_c = 0;        // current into rfin per volt on the core's vss
    parameter real reverse1_g = 0, reverse1_c = 0;  // current into rfin per volt at n1

    // INTERSTAGE
    parameter real g1 = 1m from [0:inf);            // n1 shunt to the core's vss
    parameter real cn1 = 100f from [0:inf);
    parameter real g2 = 1m from [0:inf);            // n2 shunt to the core's vss
    parameter real cn2 = 100f from [0:inf);
    parameter real cp1 = 0 from [0:inf);            // n1 to the plane, stage 1's output
    parameter real cp2 = 0 from [0:inf);            // n2 to the plane
    parameter real lg_dg1 = 0;                      // change of n1's conductance to the plane in low gain
    parameter real lg_dc1 = 0;                      // change of its capacitance
    parameter real cc = 50f from [0:inf);           // bridge between n1 and n2
    parameter real lcoil = 140p from (0:inf);       // each coil of the pair
    parameter real mcoil = 50p;                     // mutual inductance, positive coupling
    parameter real rcoil = 2 from [0:inf);          // series loss of each coil
    parameter real rm = 4 from [0:inf);             // common return resistance
    parameter real lroute = 15p from [0:inf);       // common return inductance, the route to Rm
    parameter real ccoil = 4p from (0:inf);         // vcoil decoupling to the core's vss
    parameter real rtap = 50 from (0:inf);          // vcoil feed from vcc
    parameter real ct = 100f from (0:inf);          // tap onto Q4's base

    // STAGE 2
    parameter real r4 = 10 from [0:inf);            // Q4's input, series real part
    parameter real l4 = 10p from [0:inf);           // Q4's input, series inductance
    parameter real c4 = 400f from (0:inf);          // Q4's input, series capacitance; its voltage drives the stage
    parameter real gb4 = 0.5m from [0:inf);         // Q4's bias feed and base at low frequency, from b4 to the plane
    parameter real q4_g = 0, q4_c = 0;              // admittance from Q4's base to vss2, its base-collector capacitance
    parameter real gm2 = 0.1 from (0:inf);          // stage current per volt on c4
    parameter real tau2 = 0 from [0:inf);           // transit lag of the stage current
    parameter real imax2 = 10m from (0:inf);        // compression: largest current of the tanh
    parameter real vn2 = 0 from [0:inf);            // noise voltage at Q4's base, V^2/Hz

    // Couplings of stage 2
    parameter real base2_g = 0, base2_c = 0;        // Q5's base current into vss2 per ampere of stage current
    parameter real substrate2_g = 0, substrate2_c = 0;  // current into the core's vss per ampere, Q4's substrate
    parameter real reverse2_g = 0, reverse2_c = 0;  // current into Q4's base per volt at c5
    parameter real feedback1_g = 0, feedback1_c = 0;    // current into n1 per volt at c5
    parameter real feedback2_g = 0, feedback2_c = 0;    // current into n2 per volt at c5

    // OUTPUT MATCH
    parameter real g5 = 5m from [0:inf);            // damping from c5 to vout, its noise lies in vn2
    parameter real cn5 = 50f from [0:inf);          // c5 to vss2, Q5's output to its decoupled base
    parameter real cs5 = 10f from [0:inf);          // c5 to the core's vss, Q5's substrate and the c5 wiring
    parameter real lout = 420p from (0:inf);        // shunt coil from c5 to vout
    parameter real rout = 6 from [0:inf);           // its series loss
    parameter real cvout = 2p from (0:inf);         // vout decoupling to vss2
    parameter real rvout = 30 from (0:inf);         // vout feed from vcc
    parameter real cout = 70f from (0:inf);         // series arm to rfout

    real share, low, fourkt, stage1, stage2, base_share, base_time, loop_r, loop_l, loop_c, lag1;

    branch (rfin, a1) source;
    branch (a1, pi1) inputcoil;
    branch (bounce_emf, bounce) bounceloop;
    branch (n1, ret) coil1;
    branch (n2, ret) coil2;
    branch (ret, vcoil) common;
    branch (core_vss, vss) strap;
    branch (core_vss2, vss) strap2;
    branch (core_vcc, vss) feed;
    branch (core_vcc, decap) decoupling;
    branch (core_vss, tie) tieloss;
    branch (core_vss, bias) biasloss;
    branch (b4, a4) base;
    branch (a4, pi4) basecoil;
    branch (c5, vout) outcoil;

    analog begin
        low = (mode > 0.5) ? 1.0 : 0.0;
        share = (mode > 0.5) ? lg_share : 1.0;
        fourkt = 4 * `P_K * $temperature;

        // MOUNTING
        V(strap) <+ rstrap * I(strap) + lstrap * ddt(I(strap)) + white_noise(fourkt * rstrap, "strap");
        V(strap2) <+ rstrap2 * I(strap2) + lstrap2 * ddt(I(strap2));
        V(feed) <+ rfeed * I(feed) + lfeed * ddt(I(feed));
        V(decoupling) <+ rsupply * I(decoupling);
        I(decap, core_vss2) <+ csupply * ddt(V(decap, core_vss2));
        V(tieloss) <+ rgg * I(tieloss);
        I(tie, core_vss2) <+ cgg * ddt(V(tie, core_vss2));
        V(biasloss) <+ rbias * I(biasloss);
        I(bias, core_vcc) <+ cbias * ddt(V(bias, core_vcc));

        // STAGE 1
        // The stage current lags the voltage on c1 and the bounce through d1, and splits
        // between n1 and vcc. The bounce is the voltage on the C of a copy of the input loop
        // that the core's vss drives, so it reaches the stage as the input does.
        loop_r = (mode > 0.5) ? lg_r1 : r1;
        loop_l = (mode > 0.5) ? lg_l1 : l1;
        loop_c = (mode > 0.5) ? lg_c1 : c1;
        lag1 = (mode > 0.5) ? lg_tau1 : tau1;
        V(source) <+ loop_r * I(source) + white_noise(vn1, "stage1");
        V(inputcoil) <+ loop_l * ddt(I(inputcoil));
        I(pi1, vss) <+ loop_c * ddt(V(pi1, vss));
        V(bounce_emf, vss) <+ bounce_g * V(sense_vss, vss) + bounce_c * V(sense_rate, vss)
                            + bounce_s2 * ddt(V(sense_rate, vss));
        V(bounceloop) <+ loop_r * I(bounceloop) + loop_l * ddt(I(bounceloop));
        I(bounce, vss) <+ loop_c * ddt(V(bounce, vss));
        I(d1, vss) <+ V(d1, vss) - V(pi1, vss) - V(bounce, vss) + lag1 * ddt(V(d1, vss));
        stage1 = imax1 * tanh(gm1 * V(d1, vss) / imax1);
        I(n1, vss) <+ share * stage1;
        I(core_vcc, vss) <+ (1 - share) * stage1;
        base_share = (mode > 0.5) ? lg_base1_g : base1_g;
        base_time = (mode > 0.5) ? lg_base1_c : base1_c;
        I(core_vss, vss) <+ base_share * V(sense1, vss) + base_time * ddt(V(sense1, vss));
        I(n1, vss) <+ cascode_g * V(sense_vss, vss) + cascode_c * V(sense_rate, vss);
        I(rfin, vss) <+ input_g * V(sense_vss, vss) + input_c * V(sense_rate, vss);
        I(rfin, vss) <+ reverse1_g * V(sense_n1, vss) + reverse1_c * ddt(V(sense_n1, vss));

        // INTERSTAGE
        // To the core's vss the pair is Z11 = rcoil + s lcoil + Zc and Z12 = s mcoil + Zc, with Zc
        // the common branch and vcoil's decoupling. The shunts of n1 and n2 return on the core's vss,
        // which reaches the plane through its own strap and, through Cgg, through vss2's.
        I(n1, core_vss) <+ g1 * V(n1, core_vss) + cn1 * ddt(V(n1, core_vss)) + white_noise(fourkt * g1, "n1");
        I(n2, core_vss) <+ g2 * V(n2, core_vss) + cn2 * ddt(V(n2, core_vss)) + white_noise(fourkt * g2, "n2");
        I(n1, vss) <+ cp1 * ddt(V(n1, vss));
        I(n1, vss) <+ low * (lg_dg1 * V(n1, vss) + lg_dc1 * ddt(V(n1, vss)));
        I(n2, vss) <+ cp2 * ddt(V(n2, vss));
        I(n1, n2) <+ cc * ddt(V(n1, n2));
        V(coil1) <+ rcoil * I(coil1) + ddt(lcoil * I(coil1) + mcoil * I(coil2)) + white_noise(fourkt * rcoil, "coil1");
        V(coil2) <+ rcoil * I(coil2) + ddt(lcoil * I(coil2) + mcoil * I(coil1)) + white_noise(fourkt * rcoil, "coil2");
        V(common) <+ rm * I(common) + lroute * ddt(I(common)) + white_noise(fourkt * rm, "rm");
        I(vcoil, core_vss) <+ ccoil * ddt(V(vcoil, core_vss));
        I(vcoil, core_vcc) <+ V(vcoil, core_vcc) / rtap + white_noise(fourkt / rtap, "rtap");
        I(n2, b4) <+ ct * ddt(V(n2, b4));

        // STAGE 2
        I(b4, vss) <+ gb4 * V(b4, vss);
        V(base) <+ r4 * I(base) + white_noise(vn2, "stage2");
        V(basecoil) <+ l4 * ddt(I(basecoil));
        I(pi4, vss) <+ c4 * ddt(V(pi4, vss));
        I(b4, core_vss2) <+ q4_g * V(sense_q4, vss) + q4_c * ddt(V(sense_q4, vss));
        I(d4, vss) <+ V(d4, vss) - V(pi4, vss) + tau2 * ddt(V(d4, vss));
        stage2 = imax2 * tanh(gm2 * V(d4, vss) / imax2);
        I(c5, vss) <+ stage2;
        I(core_vss2, vss) <+ base2_g * V(sense2, vss) + base2_c * ddt(V(sense2, vss));
        I(core_vss, vss) <+ substrate2_g * V(sense2, vss) + substrate2_c * ddt(V(sense2, vss));
        I(b4, vss) <+ reverse2_g * V(sense_c5, vss) + reverse2_c * ddt(V(sense_c5, vss));
        I(n1, vss) <+ feedback1_g * V(sense_c5, vss) + feedback1_c * ddt(V(sense_c5, vss));
        I(n2, vss) <+ feedback2_g * V(sense_c5, vss) + feedback2_c * ddt(V(sense_c5, vss));

        // OUTPUT MATCH
        I(c5, vout) <+ g5 * V(c5, vout);
        I(c5, core_vss2) <+ cn5 * ddt(V(c5, core_vss2));
        I(c5, core_vss) <+ cs5 * ddt(V(c5, core_vss));
        V(outcoil) <+ rout * I(outcoil) + lout * ddt(I(outcoil));
        I(vout, core_vss2) <+ cvout * ddt(V(vout, core_vss2));
        I(vout, core_vcc) <+ V(vout, core_vcc) / rvout;
        I(c5, rfout) <+ cout * ddt(V(c5, rfout));

        // COUPLING CONTROLS
        // Each sense node holds its control rolled off, a stage current as a voltage of one volt per ampere.
        I(sense_vss, vss) <+ V(sense_vss, vss) - V(core_vss, vss) + tau_coupling * ddt(V(sense_vss, vss));
        I(sense_rate, vss) <+ V(sense_rate, vss) - ddt(V(sense_vss, vss));
        I(sense_n1, vss) <+ V(sense_n1, vss) - V(n1, vss) + tau_coupling * ddt(V(sense_n1, vss));
        I(sense_c5, vss) <+ V(sense_c5, vss) - V(c5, vss) + tau_coupling * ddt(V(sense_c5, vss));
        I(sense_q4, vss) <+ V(sense_q4, vss) - V(b4, core_vss2) + tau_coupling * ddt(V(sense_q4, vss));
        I(sense1, vss) <+ V(sense1, vss) - stage1 + tau_coupling * ddt(V(sense1, vss));
        I(sense2, vss) <+ V(sense2, vss) - stage2 + tau_coupling * ddt(V(sense2, vss));
    end
endmodule
