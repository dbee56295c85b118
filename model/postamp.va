// postamp: behavioural model of the post-amplifier, parameters fitted to the transistors

`include "constants.vams"
`include "disciplines.vams"

module postamp(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical cmi, low, lag1, slope1, lag2, slope2, lag3, slope3;

    // differential gain from the input pins, servo corner
    parameter real gain = 7.9 from (0:inf);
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

    // output pins
    parameter real vocm = 1.2;
    parameter real rout = 400 from (0:inf);
    parameter real cout = 150e-15 from [0:inf);

    real tau_hp, w0, tau_z, vid, cell1, cell2, delayed, vd;

    analog begin
        tau_hp = 1 / (`M_TWO_PI * f_hp);
        w0 = `M_TWO_PI * f_0;
        tau_z = 1 / (`M_TWO_PI * f_z);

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
        I(lag1) <+ V(lag1) + V(slope1) / q + ddt(V(slope1)) / w0 - gain * (vid - V(low));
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
