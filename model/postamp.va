// postamp: behavioural model of the post-amplifier, parameters fitted to the transistors

`include "constants.vams"
`include "disciplines.vams"

module postamp(inp, inn, outp, outn, sel_n0, sel_n1, sel_n2, sel_n3, sel_n4, sel_n5);
    inout inp, inn, outp, outn;
    input sel_n0, sel_n1, sel_n2, sel_n3, sel_n4, sel_n5;
    electrical inp, inn, outp, outn, sel_n0, sel_n1, sel_n2, sel_n3, sel_n4, sel_n5;
    electrical cmi, low, lag1, slope1, lag2, slope2, lag3, slope3;

    // differential gain from the input pins at code 6 and at codes 0 to 5, servo corner
    parameter real gain = 7.9 from (0:inf);
    parameter real gain0 = 1.0 from (0:inf);
    parameter real gain1 = 1.4 from (0:inf);
    parameter real gain2 = 2.0 from (0:inf);
    parameter real gain3 = 2.8 from (0:inf);
    parameter real gain4 = 4.0 from (0:inf);
    parameter real gain5 = 5.6 from (0:inf);
    parameter real f_hp = 20e3 from (0:inf);

    // each cell: a pole pair (f_0, q) and the Cs zero
    parameter real f_0 = 700e6 from (0:inf);
    parameter real q = 0.7 from (0:inf);
    parameter real f_z = 1e9 from (0:inf);

    // excess delay of the poles beyond the band
    parameter real delay = 0 from [0:inf);

    // compression ahead of the output pins, vd - k3 vd^3
    parameter real k3 = 0.2 from [0:inf);

    // input pins
    parameter real rcm = 35e3 from (0:inf);
    parameter real cin = 100e-15 from [0:inf);

    // select lines: a line above vth takes the gain one code down
    parameter real vth = 0.9;
    parameter real vsmooth = 0.05 from (0:inf);

    // output pins
    parameter real vocm = 1.2;
    parameter real rout = 400 from (0:inf);
    parameter real cout = 150e-15 from [0:inf);

    real tau_hp, w0, tau_z, vid, cell1, cell2, delayed, vd, g;
    real high[0:5];

    analog begin
        tau_hp = 1 / (`M_TWO_PI * f_hp);
        w0 = `M_TWO_PI * f_0;
        tau_z = 1 / (`M_TWO_PI * f_z);

        // gain of the code: the lines are a thermometer, line k high for codes up to 5 - k
        high[0] = 0.5 * (1 + tanh((V(sel_n0) - vth) / vsmooth));
        high[1] = 0.5 * (1 + tanh((V(sel_n1) - vth) / vsmooth));
        high[2] = 0.5 * (1 + tanh((V(sel_n2) - vth) / vsmooth));
        high[3] = 0.5 * (1 + tanh((V(sel_n3) - vth) / vsmooth));
        high[4] = 0.5 * (1 + tanh((V(sel_n4) - vth) / vsmooth));
        high[5] = 0.5 * (1 + tanh((V(sel_n5) - vth) / vsmooth));
        g = gain + high[0] * (gain5 - gain) + high[1] * (gain4 - gain5) + high[2] * (gain3 - gain4)
            + high[3] * (gain2 - gain3) + high[4] * (gain1 - gain2) + high[5] * (gain0 - gain1);

        // input: Rcm to the floating common-mode node, capacitance to ground
        I(inp, cmi) <+ V(inp, cmi) / rcm;
        I(inn, cmi) <+ V(inn, cmi) / rcm;
        I(inp) <+ ddt(cin * V(inp));
        I(inn) <+ ddt(cin * V(inn));
        vid = V(inp) - V(inn);

        // servo: vid less its low-pass part, a first-order high-pass at f_hp
        I(low) <+ V(low) - vid + ddt(tau_hp * V(low));

        // cell 1: lag1 is the pole pair's low-pass state, slope1 its rate of change over w0
        I(slope1) <+ V(slope1) - ddt(V(lag1)) / w0;
        I(lag1) <+ V(lag1) + V(slope1) / q + ddt(V(slope1)) / w0 - g * (vid - V(low));
        cell1 = V(lag1) + tau_z * w0 * V(slope1);

        // cell 2, the same
        I(slope2) <+ V(slope2) - ddt(V(lag2)) / w0;
        I(lag2) <+ V(lag2) + V(slope2) / q + ddt(V(slope2)) / w0 - cell1;
        cell2 = V(lag2) + tau_z * w0 * V(slope2);

        // delay as a second-order all-pass, (1 - sT/2 + (sT)^2/12) / (1 + sT/2 + (sT)^2/12),
        // with slope3 the low-pass state's rate of change times T/2
        I(slope3) <+ V(slope3) - delay / 2 * ddt(V(lag3));
        I(lag3) <+ V(lag3) + V(slope3) + delay / 6 * ddt(V(slope3)) - cell2;
        delayed = cell2 - 2 * V(slope3);

        // third-order term, then rout and cout on each side about vocm
        vd = delayed - k3 * delayed * delayed * delayed;
        I(outp) <+ (V(outp) - vocm - vd / 2) / rout + ddt(cout * V(outp));
        I(outn) <+ (V(outn) - vocm + vd / 2) / rout + ddt(cout * V(outn));
    end
endmodule
