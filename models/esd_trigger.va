// RC trigger and clamp driver, as the landed driver behaves.
`include "disciplines.vams"
`include "constants.vams"

module esd_trigger(vdd, vss, gate);
    inout vdd, vss, gate;
    electrical vdd, vss, gate, trig, state;

    parameter real tau = 0.75e-6 from (0:inf);   // detector time constant (s)
    parameter real rdet = 250e3 from (0:inf);    // detector resistor (ohm)
    parameter real ratio_on = 0.6 from [0:1];    // TRIG/VDD below which the driver turns the clamp on
    parameter real ratio = 0.75 from [0:1];      // TRIG/VDD above which it lets go, at a 1.2 V rail
    parameter real slope = -0.25;                // change of the release ratio per volt of rail (1/V)
    parameter real vtrip = 0.7 from (0:inf);     // no trip below this rail (V)
    parameter real vhold = 0.6 from [0:inf);     // GATE below which the HOLD path releases (V)
    parameter real latch = 1.0 from [0:1];       // regeneration of the release, share of the rail
    parameter real width = 0.005 from (0:inf);   // sharpness of each decision (V)
    parameter real delay = 1e-9 from (0:inf);    // driver delay (s)
    parameter real rout = 1.0 from (0:inf);      // output stage (ohm); the fitted delay takes up its error

    real rail, level, threshold, set, keep, on, target;

    analog function real step;
        input x;
        real x;
        step = 0.5 * (1.0 + tanh(x));
    endfunction

    analog begin
        rail = V(vdd, vss);

        // DETECTOR
        I(vdd, trig) <+ V(vdd, trig) / rdet;
        I(trig, vss) <+ ddt(tau / rdet * V(trig, vss));

        // TRIP
        // The driver turns the clamp on while TRIG is below ratio_on of a live rail. Once on, its keeper
        // holds it until TRIG passes the release ratio, which rises as the rail collapses, or until GATE
        // falls below vhold, where the HOLD path takes GATE down. The release threshold drops as the
        // state falls, as the latch does, so that a release runs through while the rail rises behind it.
        set = step((ratio_on * rail - V(trig, vss)) / width) * step((rail - vtrip) / width);
        level = min(max(ratio + slope * (rail - 1.2), 0.0), 1.0);
        threshold = (level - latch * (1.0 - V(state))) * rail - V(trig, vss);
        keep = step(threshold / width) * step((V(gate, vss) - vhold) / width);
        on = step((V(state) - 0.5) / 0.05);
        target = 1.0 - (1.0 - set) * (1.0 - on * keep);

        // DRIVER
        // state is a unitless node: delay d(state)/dt = target - state.
        I(state) <+ V(state) - target;
        I(state) <+ ddt(delay * V(state));
        I(gate, vss) <+ (V(gate, vss) - V(state) * max(rail, 0.0)) / rout;
    end
endmodule
