// ZC-VDTA with a positive z copy, hybrid matrix (1) of "New Compact VM
// Four-Phase Oscillator Employing Only Single Z-Copy VDTA and All Grounded
// Passive Elements", with the parasitics of its section III

`include "disciplines.vams"

module zc_vdta(vp, vn, z, zc, xp, xn, tune, gnd);
    inout vp, vn, z, zc, xp, xn, tune, gnd;
    electrical vp, vn, z, zc, xp, xn, tune, gnd;
    electrical s1, s2;

    // transconductors
    parameter real gm1 = 6.5e-6 from [0:inf);
    parameter real i1max = 1.6e-6 from (0:inf);
    parameter real alpha1 = 1.0;
    parameter real alpha2 = 1.0;
    parameter real beta1 = 1.0;
    parameter real beta2 = 1.0;
    parameter real gm2_per_amp = 110.0 from [0:inf);
    parameter real tau1 = 0.0 from [0:inf);
    parameter real tau2 = 0.0 from [0:inf);

    // parasitics
    parameter real r1p = 1e12 from (0:inf);
    parameter real c1p = 0.0 from [0:inf);
    parameter real rvx = 1e12 from (0:inf);
    parameter real c2p = 0.0 from [0:inf);
    parameter real c12 = 0.0 from [0:inf);
    parameter real r3p = 1e12 from (0:inf);
    parameter real c3p = 0.0 from [0:inf);
    parameter real r4p = 1e12 from (0:inf);
    parameter real c4p = 0.0 from [0:inf);

    // s1 and s2 carry the two output currents as volts across rs, so that
    // a microamp reads as a volt there and not as a microvolt under vntol
    localparam real rs = 1e6;
    localparam real rtune = 1e3;

    real gm2;

    analog begin
        // tune pin
        I(tune, gnd) <+ V(tune, gnd) / rtune;
        gm2 = gm2_per_amp * V(tune, gnd) / rtune;

        // output poles, V(s) + tau dV(s)/dt = rs i; tau = 0 leaves the rs
        // branch alone, so the pole drops out with no special case
        I(s1, gnd) <+ (V(s1, gnd) - rs * i1max * tanh(gm1 * V(vp, vn) / i1max)) / rs;
        I(s1, gnd) <+ ddt(tau1 * V(s1, gnd)) / rs;
        I(s2, gnd) <+ (V(s2, gnd) - rs * gm2 * V(z, gnd)) / rs;
        I(s2, gnd) <+ ddt(tau2 * V(s2, gnd)) / rs;

        // outputs, each driven into its node
        I(gnd, z) <+ alpha1 * V(s1, gnd) / rs;
        I(gnd, zc) <+ alpha2 * V(s1, gnd) / rs;
        I(gnd, xp) <+ beta1 * V(s2, gnd) / rs;
        I(xn, gnd) <+ beta2 * V(s2, gnd) / rs;

        // node parasitics
        I(z, gnd) <+ V(z, gnd) / r1p + ddt(c1p * V(z, gnd));
        I(xp, gnd) <+ V(xp, gnd) / rvx + ddt(c2p * V(xp, gnd));
        I(vn, z) <+ ddt(c12 * V(vn, z));
        I(zc, gnd) <+ V(zc, gnd) / r3p + ddt(c3p * V(zc, gnd));
        I(xn, gnd) <+ V(xn, gnd) / r4p + ddt(c4p * V(xn, gnd));
    end
endmodule
