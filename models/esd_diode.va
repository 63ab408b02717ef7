// Forward pad diode with spreading resistance and high injection.
`include "disciplines.vams"
`include "constants.vams"

module esd_diode(a, c);
    inout a, c;
    electrical a, c, junction, base;

    parameter real is = 1e-18 from (0:inf);      // saturation current (A)
    parameter real n = 1.0 from (0:inf);         // junction ideality
    parameter real ikf = 1e-2 from (0:inf);      // high-injection knee (A)
    parameter real nhi = 1.0 from [0:inf);       // high-injection ideality
    parameter real rsp = 1.0 from (0:inf);       // spreading resistance (ohm)
    parameter real cj = 0.0 from [0:inf);        // capacitance at the pad (F)
    parameter real gmin = 1e-12 from [0:inf);

    real vt;

    analog begin
        vt = $vt($temperature);

        // JUNCTION
        I(a, junction) <+ is * (limexp(V(a, junction) / (n * vt)) - 1.0) + gmin * V(a, junction);

        // FLOODED BASE
        // Past ikf the base adds nhi vt ln(1 + I/ikf) in series, which is the slope of high injection.
        if (nhi > 0.0)
            I(junction, base) <+ ikf * (limexp(V(junction, base) / (nhi * vt)) - 1.0) + gmin * V(junction, base);
        else
            V(junction, base) <+ 0.0;

        // SPREADING RESISTANCE
        I(base, c) <+ V(base, c) / rsp;

        // CAPACITANCE
        // Held constant: it only shapes the first picoseconds of a zap.
        I(a, c) <+ ddt(cj * V(a, c));
    end
endmodule
