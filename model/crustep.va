// ---------------------------------------------------------------------------
// crustep.va
// Small-signal cell models of the attenuator cascade
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// Every parameter is given at tnom with a first-order temperature
// coefficient (1/K), and its capitalized name is its value at the
// simulation's temperature. model/model.tcl holds the same branches for the
// fit, so a change here must be made there too.

// ---------------------------------------------------------------------------
// Bridged T (cell_6db, cell_3db)
// ---------------------------------------------------------------------------
// Arms ra from in and out to the tee t, bridge rb from in to out, shunt rs
// with cph from t to the stack node a. bit = 1 asserts attenuation: the
// series switch is off (coff_se) and the shunt stack on (ron_sh).

module bridged_t(in, out, vss);
    inout in, out, vss;
    electrical in, out, vss;
    electrical t, a, b;

    (*type="instance"*) parameter integer bit = 0 from [0:1];
    parameter real tnom = 27.0;

    parameter real ra       = 50.0   from (0:inf);
    parameter real rb       = 50.0   from (0:inf);
    parameter real rs       = 50.0   from (0:inf);
    parameter real cph      = 50f    from (0:inf);
    parameter real ron_se   = 3.0    from (0:inf);
    parameter real coff_se  = 50f    from (0:inf);
    parameter real cj_se    = 50f    from (0:inf);
    parameter real rbody_se = 2k     from (0:inf);
    parameter real ron_sh   = 8.0    from (0:inf);
    parameter real coff_sh  = 40f    from (0:inf);
    parameter real cin      = 30f    from (0:inf);
    parameter real cout     = 30f    from (0:inf);

    parameter real ra_tc       = 0.0;
    parameter real rb_tc       = 0.0;
    parameter real rs_tc       = 0.0;
    parameter real cph_tc      = 0.0;
    parameter real ron_se_tc   = 0.0;
    parameter real coff_se_tc  = 0.0;
    parameter real cj_se_tc    = 0.0;
    parameter real rbody_se_tc = 0.0;
    parameter real ron_sh_tc   = 0.0;
    parameter real coff_sh_tc  = 0.0;
    parameter real cin_tc      = 0.0;
    parameter real cout_tc     = 0.0;

    real dt;
    real Ra, Rb, Rs, Cph, Ron_se, Coff_se, Cj_se, Rbody_se, Ron_sh, Coff_sh, Cin, Cout;

    analog begin
        dt = $temperature - (tnom + `P_CELSIUS0);
        Ra       = ra       * (1.0 + ra_tc       * dt);
        Rb       = rb       * (1.0 + rb_tc       * dt);
        Rs       = rs       * (1.0 + rs_tc       * dt);
        Cph      = cph      * (1.0 + cph_tc      * dt);
        Ron_se   = ron_se   * (1.0 + ron_se_tc   * dt);
        Coff_se  = coff_se  * (1.0 + coff_se_tc  * dt);
        Cj_se    = cj_se    * (1.0 + cj_se_tc    * dt);
        Rbody_se = rbody_se * (1.0 + rbody_se_tc * dt);
        Ron_sh   = ron_sh   * (1.0 + ron_sh_tc   * dt);
        Coff_sh  = coff_sh  * (1.0 + coff_sh_tc  * dt);
        Cin      = cin      * (1.0 + cin_tc      * dt);
        Cout     = cout     * (1.0 + cout_tc     * dt);

        // Arms, bridge and shunt
        I(in, t)   <+ V(in, t) / Ra;
        I(t, out)  <+ V(t, out) / Ra;
        I(in, out) <+ V(in, out) / Rb;
        I(t, a)    <+ V(t, a) / Rs + Cph * ddt(V(t, a));

        // Series switch
        if (bit == 0)
            I(in, out) <+ V(in, out) / Ron_se;
        else
            I(in, out) <+ Coff_se * ddt(V(in, out));

        // Junctions and body of the series switch
        I(in, b)  <+ Cj_se * ddt(V(in, b));
        I(out, b) <+ Cj_se * ddt(V(out, b));
        I(b, vss) <+ V(b, vss) / Rbody_se;

        // Shunt stack
        if (bit == 1)
            I(a, vss) <+ V(a, vss) / Ron_sh;
        else
            I(a, vss) <+ Coff_sh * ddt(V(a, vss));

        // Port capacitance
        I(in, vss)  <+ Cin * ddt(V(in, vss));
        I(out, vss) <+ Cout * ddt(V(out, vss));
    end
endmodule

// ---------------------------------------------------------------------------
// Switched T (cell_1p5db, cell_0p75db)
// ---------------------------------------------------------------------------
// Series arms r1 from in and out to the tee t, bypassed by the series
// switch, and a shunt r2 with cph from t to the stack node a.

module switched_t(in, out, vss);
    inout in, out, vss;
    electrical in, out, vss;
    electrical t, a, b;

    (*type="instance"*) parameter integer bit = 0 from [0:1];
    parameter real tnom = 27.0;

    parameter real r1       = 5.0    from (0:inf);
    parameter real r2       = 200.0  from (0:inf);
    parameter real cph      = 50f    from (0:inf);
    parameter real ron_se   = 3.0    from (0:inf);
    parameter real coff_se  = 50f    from (0:inf);
    parameter real cj_se    = 50f    from (0:inf);
    parameter real rbody_se = 2k     from (0:inf);
    parameter real ron_sh   = 20.0   from (0:inf);
    parameter real coff_sh  = 40f    from (0:inf);
    parameter real cin      = 30f    from (0:inf);
    parameter real cout     = 30f    from (0:inf);

    parameter real r1_tc       = 0.0;
    parameter real r2_tc       = 0.0;
    parameter real cph_tc      = 0.0;
    parameter real ron_se_tc   = 0.0;
    parameter real coff_se_tc  = 0.0;
    parameter real cj_se_tc    = 0.0;
    parameter real rbody_se_tc = 0.0;
    parameter real ron_sh_tc   = 0.0;
    parameter real coff_sh_tc  = 0.0;
    parameter real cin_tc      = 0.0;
    parameter real cout_tc     = 0.0;

    real dt;
    real R1, R2, Cph, Ron_se, Coff_se, Cj_se, Rbody_se, Ron_sh, Coff_sh, Cin, Cout;

    analog begin
        dt = $temperature - (tnom + `P_CELSIUS0);
        R1       = r1       * (1.0 + r1_tc       * dt);
        R2       = r2       * (1.0 + r2_tc       * dt);
        Cph      = cph      * (1.0 + cph_tc      * dt);
        Ron_se   = ron_se   * (1.0 + ron_se_tc   * dt);
        Coff_se  = coff_se  * (1.0 + coff_se_tc  * dt);
        Cj_se    = cj_se    * (1.0 + cj_se_tc    * dt);
        Rbody_se = rbody_se * (1.0 + rbody_se_tc * dt);
        Ron_sh   = ron_sh   * (1.0 + ron_sh_tc   * dt);
        Coff_sh  = coff_sh  * (1.0 + coff_sh_tc  * dt);
        Cin      = cin      * (1.0 + cin_tc      * dt);
        Cout     = cout     * (1.0 + cout_tc     * dt);

        // Arms and shunt
        I(in, t)  <+ V(in, t) / R1;
        I(t, out) <+ V(t, out) / R1;
        I(t, a)   <+ V(t, a) / R2 + Cph * ddt(V(t, a));

        // Series switch
        if (bit == 0)
            I(in, out) <+ V(in, out) / Ron_se;
        else
            I(in, out) <+ Coff_se * ddt(V(in, out));

        // Junctions and body of the series switch
        I(in, b)  <+ Cj_se * ddt(V(in, b));
        I(out, b) <+ Cj_se * ddt(V(out, b));
        I(b, vss) <+ V(b, vss) / Rbody_se;

        // Shunt stack
        if (bit == 1)
            I(a, vss) <+ V(a, vss) / Ron_sh;
        else
            I(a, vss) <+ Coff_sh * ddt(V(a, vss));

        // Port capacitance
        I(in, vss)  <+ Cin * ddt(V(in, vss));
        I(out, vss) <+ Cout * ddt(V(out, vss));
    end
endmodule
