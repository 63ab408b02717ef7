// Rail clamp NMOS, fitted on the drawn fingers.
`include "disciplines.vams"
`include "constants.vams"

module esd_clamp(d, g, s);
    inout d, g, s;
    electrical d, g, s;

    parameter real vth = 0.7;                    // threshold (V)
    parameter real nsub = 1.5 from (0:inf);      // subthreshold slope factor
    parameter real beta = 1.0 from (0:inf);      // square-law gain at low overdrive (A/V^2)
    parameter real gsat = 10.0 from (0:inf);     // transconductance at high overdrive (A/V)
    parameter real alpha = 1.0 from (0:inf);     // saturation voltage per volt of overdrive
    parameter real vdmin = 0.05 from (0:inf);    // saturation voltage floor (V)
    parameter real lambda = 0.0 from [0:inf);    // output conductance (1/V)
    parameter real cgs = 0.0 from [0:inf);       // gate to source (F)
    parameter real cgd = 0.0 from [0:inf);       // gate to drain (F)
    parameter real cds = 0.0 from [0:inf);       // drain to source (F)

    real vt, overdrive, saturated, vdsat, vds;

    analog begin
        vt = $vt($temperature);
        vds = V(d, s);

        // DRAIN CURRENT
        // A smooth overdrive carries the law through weak inversion, and tanh joins the linear and
        // saturated regions. The saturated current runs from beta Vov^2 at low overdrive to gsat Vov
        // at high overdrive, so each of the two is set by its own end of the curve. The law is odd in
        // vds, which is enough for a clamp that conducts one way.
        overdrive = 2.0 * nsub * vt * ln(1.0 + limexp((V(g, s) - vth) / (2.0 * nsub * vt)));
        saturated = beta * overdrive * overdrive / (1.0 + beta * overdrive / gsat);
        vdsat = alpha * overdrive + vdmin;
        I(d, s) <+ saturated * tanh(vds / vdsat) * (1.0 + lambda * abs(vds));

        // CHARGE
        I(g, s) <+ ddt(cgs * V(g, s));
        I(g, d) <+ ddt(cgd * V(g, d));
        I(d, s) <+ ddt(cds * V(d, s));
    end
endmodule
