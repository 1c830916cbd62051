`include "disciplines.vams"
`include "constants.vams"

// belvar gain path and AGC loop at carrier level. Differential signals are single node
// voltages against ground. Internal nodes carry their own equation as a branch current
// that must sum to zero, so each node reads as the filter it stands for.
module belvar_model(in, out, vctl, vset, vdet);
    inout in, out, vctl, vset, vdet;
    electrical in, out, vctl, vset, vdet;
    electrical tail, pz1, out1, pz2, coupled, lowered, lagged, sq;

    // gain law of each stage: the tail share s(vtail) sets x = gm Rs/2 = xa + xb s^al, the load
    // over the degeneration k = 2 RL/Rs runs from koff to kon with s^al, and the gain is k x/(1 + x)
    parameter real kon1 = 14.9 from (0:inf);
    parameter real koff1 = 14.5 from (0:inf);
    parameter real xa1 = 0.0 from [0:inf);
    parameter real xb1 = 0.4 from (0:inf);
    parameter real v01 = 0.3;
    parameter real vs1 = 0.02 from (0:inf);
    parameter real al1 = 1.0 from (0:inf);
    parameter real kon2 = 14.9 from (0:inf);
    parameter real koff2 = 14.5 from (0:inf);
    parameter real xa2 = 0.0 from [0:inf);
    parameter real xb2 = 0.4 from (0:inf);
    parameter real v02 = 0.3;
    parameter real vs2 = 0.02 from (0:inf);
    parameter real al2 = 1.0 from (0:inf);

    // stage response: zero of Rs Cs, its pole moved up by 1 + x, output pole
    parameter real fz1 = 500e6 from (0:inf);
    parameter real fo1 = 1.5e9 from (0:inf);
    parameter real fz2 = 500e6 from (0:inf);
    parameter real fo2 = 1.5e9 from (0:inf);

    // feedthrough of stage 2 with its tail off, as a time constant
    parameter real ft2 = 0.0 from [0:inf);

    // output resistance of stage 2, from roff2 to ron2 with s^al; the detector's input loads it
    parameter real ron2 = 700.0 from (0:inf);
    parameter real roff2 = 870.0 from (0:inf);

    // limiting: the pair steers its whole tail at an input of (1 + x) vov
    parameter real vov1 = 0.15 from (0:inf);
    parameter real vov2 = 0.15 from (0:inf);

    // signal detector: coupling high-pass into rdet, a pole at the lower pair's drains ahead of
    // the quad, square law, two output poles; its output is counted from its value with no tone
    parameter real rdet = 16e3 from (0:inf);
    parameter real fhp = 5e6 from (0:inf);
    parameter real fsq = 1e9 from (0:inf);
    parameter real kd = 30.0 from (0:inf);
    parameter real vd = 0.1 from (0:inf);
    parameter real fd1 = 20e6 from (0:inf);
    parameter real fd2 = 40e6 from (0:inf);

    // replica: the divider gives it ratio vset, and its square law is counted from its value at
    // zero input
    parameter real ratio = 0.129 from (0:inf);
    parameter real kr = 30.0 from (0:inf);
    parameter real vr = 0.1 from (0:inf);

    // error ota into the loop capacitor; calibration leaves no residual, so it balances
    // where the signal detector's output equals the replica's
    parameter real gm = 100e-6 from (0:inf);
    parameter real imax = 20e-6 from (0:inf);
    parameter real cloop = 21.6e-12 from (0:inf);
    parameter real vlow = 0.0;
    parameter real vhigh = 1.0;
    parameter real gclamp = 1e-3 from (0:inf);

    // control: vctl reaches the tail gates through one pole
    parameter real fctl = 20e6 from (0:inf);

    real s1, s2, x1, x2, k1, k2, a1, a2, lin1, lin2, u1, u2, rout2;
    real drive, replica, excess, iota, rail;

    // share of its tail that a square-law pair steers at y = v/vq, all of it from y = sqrt(2); a
    // squarer's output is k vq^2 times the product of its lower pair's and its quad's shares
    analog function real steer;
        input y;
        real y, clipped;
        begin
            clipped = min(max(y, -sqrt(2.0)), sqrt(2.0));
            steer = clipped * sqrt(1.0 - clipped * clipped / 4.0);
        end
    endfunction

    analog begin
        // tail gates
        I(tail) <+ V(tail) - V(vctl) + ddt(V(tail)) / (`M_TWO_PI * fctl);

        s1 = 1.0 / (1.0 + exp((V(tail) - v01) / vs1));
        s2 = 1.0 / (1.0 + exp((V(tail) - v02) / vs2));
        x1 = xa1 + xb1 * pow(s1, al1);
        x2 = xa2 + xb2 * pow(s2, al2);
        k1 = koff1 + (kon1 - koff1) * pow(s1, al1);
        k2 = koff2 + (kon2 - koff2) * pow(s2, al2);
        a1 = k1 * x1 / (1.0 + x1);
        a2 = k2 * x2 / (1.0 + x2);

        // stage 1
        lin1 = (1.0 + x1) * vov1;
        u1 = a1 * lin1 * tanh(V(in) / lin1);
        I(pz1) <+ V(pz1) + ddt(V(pz1)) / (`M_TWO_PI * fz1 * (1.0 + x1)) - u1 - ddt(u1) / (`M_TWO_PI * fz1);
        I(out1) <+ V(out1) - V(pz1) + ddt(V(out1)) / (`M_TWO_PI * fo1);

        // stage 2, loaded by the detector's input
        lin2 = (1.0 + x2) * vov2;
        u2 = a2 * lin2 * tanh(V(out1) / lin2);
        I(pz2) <+ V(pz2) + ddt(V(pz2)) / (`M_TWO_PI * fz2 * (1.0 + x2)) - u2 - ddt(u2) / (`M_TWO_PI * fz2);
        rout2 = roff2 + (ron2 - roff2) * pow(s2, al2);
        I(out) <+ V(out) - V(pz2) + ddt(V(out)) / (`M_TWO_PI * fo2) + ft2 * ddt(V(out1)) + rout2 / rdet * V(coupled);

        // signal detector
        I(lowered) <+ V(lowered) - V(out) + ddt(V(lowered)) / (`M_TWO_PI * fhp);
        V(coupled) <+ V(out) - V(lowered);
        I(lagged) <+ V(lagged) - V(coupled) + ddt(V(lagged)) / (`M_TWO_PI * fsq);
        I(sq) <+ V(sq) - kd * vd * vd * steer(V(lagged) / vd) * steer(V(coupled) / vd) + ddt(V(sq)) / (`M_TWO_PI * fd1);
        I(vdet) <+ V(vdet) - V(sq) + ddt(V(vdet)) / (`M_TWO_PI * fd2);

        // replica
        drive = ratio * V(vset);
        replica = kr * vr * vr * steer(drive / vr) * steer(drive / vr);

        // error ota and loop capacitor, with the output swing's rails
        excess = V(vdet) - replica;
        iota = imax * tanh(gm * excess / imax);
        rail = gclamp * 0.01 * (ln(1.0 + exp((V(vctl) - vhigh) / 0.01)) - ln(1.0 + exp((vlow - V(vctl)) / 0.01)));
        I(vctl) <+ -iota + ddt(cloop * V(vctl)) + rail;
    end
endmodule
