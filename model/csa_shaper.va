`include "disciplines.vams"
`include "constants.vams"

// Internal nodes carry volts. Their equations are scaled by TIME_UNIT, so that the branch
// currents are volts per microsecond and stay far above the simulator's current tolerance.
`define TIME_UNIT 1e-6

module csa_shaper(in, out);
    inout in, out;
    electrical in, out;
    electrical csa, slow, shp;

    // csa
    parameter real cf_fine = 5e-15 from (0:inf);
    parameter real cf_coarse = 50e-15 from (0:inf);
    parameter integer coarse = 0 from [0:1];
    parameter real ikrum = 7e-12 from [0:inf);
    parameter real vlin = 0.07 from (0:inf);

    // shaper
    parameter real tau1 = 0.9e-6 from (0:inf);
    parameter real tau2 = 0.9e-6 from (0:inf);
    parameter real gain = 6.8 from (0:inf);
    parameter real baseline = 0.6;

    // terminals
    parameter real rin = 1 from (0:inf);
    parameter real rout = 1 from (0:inf);

    real cf, charge_rate, discharge, step;

    analog begin
        cf = coarse ? cf_coarse : cf_fine;

        // virtual ground at the input, the charge arrives as the current into in
        I(in) <+ V(in) / rin;
        charge_rate = V(in) / rin;

        // integration on cf, inverting, and the krummenacher pair that returns it by ikrum/2
        discharge = 0.5 * ikrum * tanh(V(csa) / vlin);
        I(csa) <+ `TIME_UNIT * (ddt(V(csa)) + (charge_rate + discharge) / cf);

        // cr: the high-pass output is the csa step less its low-pass copy
        I(slow) <+ `TIME_UNIT * (ddt(V(slow)) + (V(slow) - V(csa)) / tau1);
        step = V(csa) - V(slow);

        // rc
        I(shp) <+ `TIME_UNIT * (ddt(V(shp)) + (V(shp) - step) / tau2);

        // inverting output about the baseline
        I(out) <+ (V(out) - baseline + gain * V(shp)) / rout;
    end
endmodule
