// angcsa behavioural model

`include "constants.vams"
`include "disciplines.vams"

// Charge-sensitive amplifier
//
// The strip's charge lands on in, whose feedback (cf and the stack Mf) goes
// to csan; the dummy input cmref has the same feedback to csap. The outputs
// sit symmetrically about vcm_o, which stands for the common-mode loop, and
// move with the differential integrator vd (unity-gain bandwidth wu) until
// they bend into the output limit vd_max over a knee of vd_knee. Once the
// falling output csan nears its floor vn_floor (knee vn_knee), its half of the
// amplifier stops driving, which halves the loop's rate and leaves it a
// standing error of vn_error.
module angcsa_csa(in, cmref, csap, csan, vss);
    inout in, cmref, csap, csan, vss;
    electrical in, cmref, csap, csan, vss;
    electrical sense, vd;

    `include "functions.vams"

    // feedback and input capacitances
    parameter real cf = 100f from (0:inf);
    parameter real cin = 1p from [0:inf);
    parameter real cdum = 5p from (0:inf);

    // amplifier and output levels
    parameter real wu = 1e9 from (0:inf);
    parameter real vcm_o = 0.6;
    parameter real vd_max = 1.2 from (0:inf);
    parameter real vd_knee = 0.05 from (0:inf);

    // floor of the falling output csan, and the loop error it leaves
    parameter real vn_floor = -10;
    parameter real vn_knee = 0.02 from (0:inf);
    parameter real vn_error = 0 from [0:inf);

    // reset stack Mf
    parameter real mf_is = 1e-8 from (0:inf);
    parameter real mf_vp = 0.5;

    // noise at the input
    parameter real en_white = 1e-9 from [0:inf);
    parameter real en_flicker = 0 from [0:inf);
    parameter real in_white = 0 from [0:inf);

    real ut, vsp, vsn, c0, g0, clamp, held, vo, pressed;

    branch (sense, in) en_branch;

    analog begin
        ut = $vt($temperature);
        c0 = 1p;
        g0 = 1;

        // input and dummy nodes
        I(in, vss) <+ ddt(cin * V(in, vss));
        I(cmref, vss) <+ ddt(cdum * V(cmref, vss));

        // series noise of the input pair, current noise at the input
        V(en_branch) <+ white_noise(en_white * en_white, "en")
                      + flicker_noise(en_flicker * en_flicker, 1.0, "en_flicker");
        I(in, vss) <+ white_noise(in_white * in_white, "in");

        // outputs about the common mode, softly limited to +-vd_max
        vo = vd_max - soft_excess(vd_max - V(vd), vd_knee);
        vo = -vd_max + soft_excess(vo + vd_max, vd_knee);
        vsp = vcm_o + vo / 2;
        vsn = vcm_o - vo / 2;
        V(csap, vss) <+ vsp;
        V(csan, vss) <+ vsn;

        // csan near its floor
        // Its half of the amplifier then stops driving, so the loop runs at half the rate
        // and keeps a standing error. The outputs stay symmetric about vcm_o.
        pressed = soft_step((vn_floor - vsn) / vn_knee);

        // integrator, its state held a few knees past the output limit
        held = vd_max + 4 * vd_knee;
        clamp = soft_excess(V(vd) - held, 1m) - soft_excess(-held - V(vd), 1m);
        I(vd) <+ c0 * ddt(V(vd)) - c0 * wu / (1 + pressed) * (V(sense, cmref) - vn_error * pressed)
                 + g0 * clamp;

        // feedback networks, Cf and Mf on each side
        // A teraohm across each stack keeps the dummy node defined while Newton steps
        // take a stack far past pinch-off, where its current no longer moves.
        I(in, csan) <+ ddt(cf * V(in, csan));
        I(in, csan) <+ stack_current(V(in, vss), V(csan, vss), mf_is, mf_vp, ut) + V(in, csan) / 1T;
        I(cmref, csap) <+ ddt(cf * V(cmref, csap));
        I(cmref, csap) <+ stack_current(V(cmref, vss), V(csap, vss), mf_is, mf_vp, ut) + V(cmref, csap) / 1T;
    end
endmodule

// CR-RC2 shaper with its trim
//
// Each CSA output drives a pole-zero network of cpz and npz copies of Mf
// into a summing node held at the dummy input's level. The three shaping
// time constants scale with the code, the poles of the two amplifiers
// (ta1, ta2) do not. Each output sits behind r3 on c3, so a load adds to tau3.
module angcsa_shaper(inp, inn, cmref, outp, outn, trim0, trim1, trim2, vdd, vss);
    inout inp, inn, cmref, outp, outn, trim0, trim1, trim2, vdd, vss;
    electrical inp, inn, cmref, outp, outn, trim0, trim1, trim2, vdd, vss;
    electrical inpn, o1, a1, l2, o2, dp, dn;

    `include "functions.vams"

    // pole-zero network
    parameter real cpz = 500f from (0:inf);
    parameter real npz = 8 from (0:inf);
    parameter real mf_is = 1e-8 from (0:inf);
    parameter real mf_vp = 0.5;

    // stages at code 0
    parameter real c1 = 200f from (0:inf);
    parameter real r1 = 200k from (0:inf);
    parameter real tau2 = 40n from (0:inf);
    parameter real a2 = 0.5;
    parameter real g2 = 2.2;
    parameter real r3 = 10k from (0:inf);
    parameter real c3 = 3.6p from (0:inf);

    // unscaled amplifier poles
    parameter real ta1 = 1n from [0:inf);
    parameter real ta2 = 1n from [0:inf);

    // relative resistance step of each code bit
    parameter real step0 = 0.06;
    parameter real step1 = 0.12;
    parameter real step2 = 0.24;

    // output levels
    parameter real vcm_out = 0.6;
    parameter real vofs = 0;

    // input-referred shaper noise
    parameter real esh_white = 0 from [0:inf);

    real ut, half, scale, g0, ipz_p, ipz_n;
    integer b0, b1, b2;

    branch (inpn, inp) esh_branch;

    analog begin
        ut = $vt($temperature);
        g0 = 1m;

        // code from the trim pins
        half = V(vdd, vss) / 2;
        b0 = V(trim0, vss) > half;
        b1 = V(trim1, vss) > half;
        b2 = V(trim2, vss) > half;
        scale = 1 + step0 * b0 + step1 * b1 + step2 * b2;

        // input-referred noise on the positive input
        V(esh_branch) <+ white_noise(esh_white * esh_white, "esh");

        // pole-zero networks into summing nodes at the dummy input's level
        ipz_p = ddt(cpz * V(inpn, cmref)) + npz * stack_current(V(inpn, vss), V(cmref, vss), mf_is, mf_vp, ut);
        ipz_n = ddt(cpz * V(inn, cmref)) + npz * stack_current(V(inn, vss), V(cmref, vss), mf_is, mf_vp, ut);

        // first stage, tau1 = r1 c1
        I(o1) <+ V(o1) / (r1 * scale) + ddt(c1 * V(o1)) + (ipz_p - ipz_n);

        // first amplifier's pole
        I(a1) <+ g0 * (V(a1) - V(o1)) + ddt(g0 * ta1 * V(a1));

        // ladder, tau2
        I(l2) <+ g0 * (V(l2) - a2 * V(a1)) + ddt(g0 * tau2 * scale * V(l2));

        // gain stage with the second amplifier's pole
        I(o2) <+ g0 * (V(o2) + g2 * V(l2)) + ddt(g0 * ta2 * V(o2));

        // outputs behind r3 on c3
        V(dp, vss) <+ vcm_out + (V(o2) + vofs) / 2;
        V(dn, vss) <+ vcm_out - (V(o2) + vofs) / 2;
        I(dp, outp) <+ V(dp, outp) / (r3 * scale);
        I(dn, outn) <+ V(dn, outn) / (r3 * scale);
        I(outp, vss) <+ ddt(c3 * V(outp, vss));
        I(outn, vss) <+ ddt(c3 * V(outn, vss));
    end
endmodule
