// ikaria: RF front end at the level of its blocks' laws
`include "constants.vams"
`include "disciplines.vams"

module ikaria(rfa, rfb, vrect, vreg, vss);
    inout rfa, rfb, vrect, vreg, vss;
    electrical rfa, rfb, vrect, vreg, vss;

    // The defaults only let the module compile. Every value comes from the
    // block runs as an instance parameter, and a set point of 0 V shows one
    // that was not passed.

    // lower leg, Darlington pair (vss to port)
    (* type="instance" *) parameter real low_is = 1e-6 from (0:inf);
    (* type="instance" *) parameter real low_vth = 0.4;
    (* type="instance" *) parameter real low_n = 1.5 from (0:inf);
    (* type="instance" *) parameter real low_theta = 0 from [0:inf);
    (* type="instance" *) parameter real low_grev = 0 from [0:inf);

    // upper leg, diode-connected PMOS (port to vrect)
    (* type="instance" *) parameter real up_is = 1e-6 from (0:inf);
    (* type="instance" *) parameter real up_vth = 0.4;
    (* type="instance" *) parameter real up_n = 1.5 from (0:inf);
    (* type="instance" *) parameter real up_theta = 0 from [0:inf);
    (* type="instance" *) parameter real up_grev = 0 from [0:inf);

    // port pair and store
    (* type="instance" *) parameter real cport = 0 from [0:inf);
    (* type="instance" *) parameter real cstore = 1e-12 from (0:inf);

    // limiter: quiescent branches, then the shunt, exponential below the
    // onset and linear above it
    (* type="instance" *) parameter real lim_iq = 0;
    (* type="instance" *) parameter real lim_g = 0;
    (* type="instance" *) parameter real lim_is = 1e-6 from (0:inf);
    (* type="instance" *) parameter real lim_von = 1.5;
    (* type="instance" *) parameter real lim_vs = 0.01 from (0:inf);

    // LDO: set point with output resistance, dropout with pass resistance
    (* type="instance" *) parameter real ldo_vset = 0;
    (* type="instance" *) parameter real ldo_rout = 1 from (0:inf);
    (* type="instance" *) parameter real ldo_vdo = 0;
    (* type="instance" *) parameter real ldo_rdo = 1 from (0:inf);
    (* type="instance" *) parameter real ldo_ismooth = 1e-7 from (0:inf);
    (* type="instance" *) parameter real cvreg = 1e-12 from (0:inf);

    // quiescent rail load of bias, LDO and reset
    (* type="instance" *) parameter real rail_iq = 0;
    (* type="instance" *) parameter real rail_g = 0;
    (* type="instance" *) parameter real rail_vnom = 1.2;

    // ln(1 + exp(x)), written so that it never overflows
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 30)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    // diode-connected MOS: forward channel at v less the reverse one at zero,
    // so a reverse bias leaves the off-state leakage, plus junction leakage
    analog function real leg;
        input v, is, vth, n, theta, grev, vt;
        real v, is, vth, n, theta, grev, vt, forward, reverse;
        begin
            forward = softplus((v - vth) / (2 * n * vt));
            reverse = softplus(-vth / (2 * n * vt));
            leg = is * (forward * forward / (1 + theta * forward) - reverse * reverse / (1 + theta * reverse))
                + grev * v;
        end
    endfunction

    // smooth minimum of two currents
    analog function real smooth_min;
        input a, b, width;
        real a, b, width;
        begin
            smooth_min = 0.5 * (a + b - sqrt((a - b) * (a - b) + width * width));
        end
    endfunction

    real vt, rail, clamp, regulating, dropout;

    analog begin
        vt = $vt;

        // bridge legs
        I(vss, rfa) <+ leg(V(vss, rfa), low_is, low_vth, low_n, low_theta, low_grev, vt);
        I(vss, rfb) <+ leg(V(vss, rfb), low_is, low_vth, low_n, low_theta, low_grev, vt);
        I(rfa, vrect) <+ leg(V(rfa, vrect), up_is, up_vth, up_n, up_theta, up_grev, vt);
        I(rfb, vrect) <+ leg(V(rfb, vrect), up_is, up_vth, up_n, up_theta, up_grev, vt);

        // ports and store
        I(rfa, rfb) <+ ddt(cport * V(rfa, rfb));
        I(vrect, vss) <+ ddt(cstore * V(vrect, vss));

        // limiter clamp law
        rail = V(vrect, vss);
        clamp = softplus((rail - lim_von) / lim_vs);
        I(vrect, vss) <+ lim_iq + lim_g * rail + lim_is * clamp;

        // quiescent load
        I(vrect, vss) <+ rail_iq + rail_g * (rail - rail_vnom);

        // LDO: the smaller of the regulating and the dropout current
        regulating = (ldo_vset - V(vreg, vss)) / ldo_rout;
        dropout = (V(vrect, vreg) - ldo_vdo) / ldo_rdo;
        I(vrect, vreg) <+ smooth_min(regulating, dropout, ldo_ismooth);
        I(vreg, vss) <+ ddt(cvreg * V(vreg, vss));
    end
endmodule
