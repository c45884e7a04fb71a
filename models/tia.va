// Hand-over model of the regulated-cascode TIA, fitted by `diopter fit-model`

`include "disciplines.vams"
`include "constants.vams"

module tia_va(in, out, vdd, vss);
    inout in, out, vdd, vss;
    electrical in, out, vdd, vss;
    electrical state, slope;

    // DC levels at no photocurrent
    parameter real vin0 = 0.5 from [0:inf);
    parameter real vout0 = 0.6 from [0:inf);

    // input impedance
    parameter real rin = 100 from (0:inf);
    parameter real cin = 0 from [0:inf);

    // transimpedance, positive where out rises with current into in
    parameter real zt0 = 200 from (-inf:inf);
    parameter real f0 = 10e9 from (0:inf);
    parameter real q = 0.7 from (0:inf);
    parameter real fz = 1e12 from (0:inf);

    // output and supply
    parameter real rout = 300 from (0:inf);
    parameter real idd = 1e-3 from [0:inf);

    real omega, sensed;

    analog begin
        omega = 2 * `M_PI * f0;

        // current taken by the input, which the loop carries to out
        sensed = (V(in, vss) - vin0) / rin;
        I(in, vss) <+ sensed + cin * ddt(V(in, vss));

        // second-order section on internal nodes, in volts: state follows
        // zt0 * sensed, slope is its derivative over omega
        I(state) <+ ddt(V(state)) / omega - V(slope);
        I(slope) <+ ddt(V(slope)) / omega + V(state) + V(slope) / q - zt0 * sensed;

        // the zero adds the slope, scaled by f0 / fz
        I(out, vss) <+ (V(out, vss) - vout0 - V(state) - f0 / fz * V(slope)) / rout;
        I(vdd, vss) <+ idd;
    end
endmodule
