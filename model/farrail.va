// farrail regulator macromodel

`include "disciplines.vams"
`include "constants.vams"

module farrail_model(vin, vss, vout, vref, gate, mil);
    inout vin, vss, vout, vref, gate, mil;
    electrical vin, vss, vout, vref, gate, mil;
    electrical fb, lag;

    // first stage
    parameter real gm1 = 96u;         // one side of the pair (S)
    parameter real tstage = 8n;       // lag of the stage's output current behind FB (s)
    parameter real r1 = 1.0M;         // output resistance at GATE (ohm)
    parameter real c1 = 0.6p;         // GATE to VIN with the pass device off: overlap, drains, wiring (F)
    parameter real c1on = 0.4p;       // added to it as the pass device's channel forms (F)
    parameter real vmid = 0.9;        // GATE where the stage's output current is zero (V)
    parameter real isrc = 20u;        // largest current into GATE (A)
    parameter real isnk = 20u;        // largest current out of GATE (A)
    parameter real vglo = 0.2;        // floor of the GATE swing (V)
    parameter real ghi = 0;           // output conductance that the stage gains above its knee (S)
    parameter real whi = 50m;         // width of the knee (V)
    parameter real vghi = 1.5;        // knee of the output near the top of the swing, FB at VREF (V)
    parameter real kghi = 1.0;        // rise of the knee per volt of FB above VREF

    // compensation
    parameter real cc = 7.3p;         // Miller capacitor, GATE to MIL (F)
    parameter real cgd = 0.1p;        // pass device gate to drain (F)
    parameter real rzref = 650;       // nulling device alone at the reference pass current (ohm)
    parameter real ipref = 0.15m;     // reference pass current (A)
    parameter real zexp = 0.7;        // the nulling device's resistance falls as the pass current to this power
    parameter real gkeep = 50u;       // MIL to VOUT with the nulling device off, the keeper (S)

    // pass device, EKV form with mobility reduction
    parameter real ispec = 1m;        // specific current (A)
    parameter real vtp = 0.9;         // threshold as a source-gate voltage (V)
    parameter real np = 1.5;          // slope factor
    parameter real theta = 0.0;       // mobility reduction per unit of the EKV root
    parameter real lambda = 0.1;      // relative current change per volt of Vsd (1/V)
    parameter real vsd0 = 0.6;        // Vsd at which the pass device was characterised (V)

    // divider, load and supply
    parameter real beta = 0.5;        // FB / VOUT
    parameter real rdiv = 26k;        // divider string, VOUT to VSS (ohm)
    parameter real cfb = 0.5p;        // the core's FB input (F)
    parameter real cload = 200p;      // decoupling (F)
    parameter real iq = 25u;          // core supply current at no pass current (A)
    parameter real kin = 0.01;        // core supply current per pass current, the replica
    parameter real iout0 = 1u;        // current into the core's VOUT pin at no pass current (A)
    parameter real kout = 0.01;       // current into the core's VOUT pin per pass current

    // current into the core's VOUT pin that grows with FB above VREF, as smoothed hinges
    parameter real clamp_w = 5m;      // width of each hinge's knee (V)
    parameter real clamp_v1 = 20m;    // hinge positions in FB - VREF (V)
    parameter real clamp_v2 = 40m;
    parameter real clamp_v3 = 60m;
    parameter real clamp_v4 = 80m;
    parameter real clamp_v5 = 100m;
    parameter real clamp_v6 = 150m;
    parameter real clamp_v7 = 200m;
    parameter real clamp_v8 = 300m;
    parameter real clamp_g1 = 0;      // change of slope at each hinge (S)
    parameter real clamp_g2 = 0;
    parameter real clamp_g3 = 0;
    parameter real clamp_g4 = 0;
    parameter real clamp_g5 = 0;
    parameter real clamp_g6 = 0;
    parameter real clamp_g7 = 0;
    parameter real clamp_g8 = 0;

    // smoothing
    parameter real vsoft = 5m;        // width of the floor clamp's knee (V)

    real vd, vlag, itry, blend, istage, gclamp, high, low;
    real vsg, x, f, ip, gz, iclamp;

    analog function real softplus;
        input u;
        real u;
        begin
            if (u > 0)
                softplus = u + ln(1 + exp(-u));
            else
                softplus = ln(1 + exp(u));
        end
    endfunction

    analog function real hinge;
        input u, knot, width;
        real u, knot, width;
        begin
            hinge = width * softplus((u - knot) / width);
        end
    endfunction

    analog begin
        // divider, with the core's input capacitance at FB
        I(vout, fb) <+ V(vout, fb) / ((1 - beta) * rdiv);
        I(fb, vss) <+ V(fb, vss) / (beta * rdiv);
        I(fb, vss) <+ cfb * ddt(V(fb, vss));

        // first stage, its current lagging FB by one pole, slew-limited on each side
        vd = V(fb, vss) - V(vref, vss);
        I(lag, vss) <+ V(lag, vss) - vd;
        I(lag, vss) <+ tstage * ddt(V(lag, vss));
        vlag = V(lag, vss);
        itry = gm1 * vlag;
        blend = 0.5 * (1 + tanh(itry / (0.01 * isrc)));
        istage = blend * isrc * tanh(itry / isrc) + (1 - blend) * isnk * tanh(itry / isnk);
        I(vss, gate) <+ istage;
        I(gate, vss) <+ (V(gate, vss) - vmid) / r1;

        // Near the top of its swing the output device enters triode and the stage's output
        // conductance rises over a knee, which the overdrive lifts; the floor is a hard clamp.
        high = ghi * whi * softplus((V(gate, vss) - vghi - kghi * vlag) / whi);
        gclamp = (isrc + isnk) / vsoft;
        low = vsoft * softplus((vglo - V(gate, vss)) / vsoft);
        I(gate, vss) <+ high - gclamp * low;

        // pass device, never sinking current
        vsg = V(vin, gate);
        x = (vsg - vtp) / (np * $vt);
        f = softplus(x / 2);
        ip = ispec * f * f / (1 + theta * f) * exp(lambda * (V(vin, vout) - vsd0));
        I(vin, vout) <+ ip;

        // GATE capacitance, growing with the channel as c1 + c1on / (1 + exp(-x / 2)), in charge form
        I(gate, vin) <+ ddt(c1 * V(gate, vin) - 2 * c1on * np * $vt * f);
        I(gate, vout) <+ cgd * ddt(V(gate, vout));

        // Miller capacitor, nulling device following the pass current, and the keeper
        gz = pow((ip + 1n) / ipref, zexp) / rzref + gkeep;
        I(gate, mil) <+ cc * ddt(V(gate, mil));
        I(mil, vout) <+ gz * V(mil, vout);

        // decoupling, quiescent current and the core's VOUT pin
        iclamp = clamp_g1 * hinge(vd, clamp_v1, clamp_w) + clamp_g2 * hinge(vd, clamp_v2, clamp_w)
            + clamp_g3 * hinge(vd, clamp_v3, clamp_w) + clamp_g4 * hinge(vd, clamp_v4, clamp_w)
            + clamp_g5 * hinge(vd, clamp_v5, clamp_w) + clamp_g6 * hinge(vd, clamp_v6, clamp_w)
            + clamp_g7 * hinge(vd, clamp_v7, clamp_w) + clamp_g8 * hinge(vd, clamp_v8, clamp_w);
        I(vout, vss) <+ cload * ddt(V(vout, vss));
        I(vin, vss) <+ iq + kin * ip;
        I(vout, vss) <+ iout0 + kout * ip + iclamp;
    end
endmodule
