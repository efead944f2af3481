// farrail regulator macromodel

`include "disciplines.vams"
`include "constants.vams"

module farrail_model(vin, vss, vout, vref, gate, mil);
    inout vin, vss, vout, vref, gate, mil;
    electrical vin, vss, vout, vref, gate, mil;
    electrical fb, lag, sense;

    // first stage: the pair's steering u = (1 + tanh(s)) / 2, s a cubic in x = lagged FB - VREF - vos
    parameter real tstage = 8n;       // lag of the stage's output current behind FB (s)
    parameter real s0 = 0;
    parameter real s1 = 14;           // (1/V)
    parameter real s2 = 0;            // (1/V^2)
    parameter real s3 = 0;            // (1/V^3)
    parameter real vos = 0;           // shift of x that balances the stage at the 1 mA point (V)
    parameter real c1 = 0.6p;         // GATE to VIN with the pass device off: overlap, drains, wiring (F)
    parameter real c1on = 0.4p;       // added to it as the pass device's channel forms (F)

    // output mirrors: the pull-up carries isrc u, the pull-down isnk (1 - u), each with a triode
    // knee tanh(V / k) that widens with its current and a relative slope per volt about VIN / 2
    parameter real isrc = 12u;        // pull-up current, fully steered (A)
    parameter real isnk = 12u;        // pull-down current, fully steered (A)
    parameter real kp0 = 50m;         // pull-up knee at no current (V)
    parameter real kp1 = 5k;          // its widening per ampere (V/A)
    parameter real kn0 = 50m;
    parameter real kn1 = 5k;
    parameter real lamp = 0.03;       // pull-up current per volt of Vsd (1/V)
    parameter real lamn = 0.03;       // pull-down current per volt of Vds (1/V)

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

    // release clamp: its drive against the lagged FB overdrive, an onset, a gain and a saturation,
    // charges a sense node that must swing one unit from idle before the clamp conducts
    parameter real clamp_von = 40m;   // onset in FB - VREF (V)
    parameter real clamp_g = 0;       // gain past the onset (S)
    parameter real clamp_isat = 1m;   // saturation current (A)
    parameter real clamp_ck = 10p;    // sense node's capacitance, in units of the drive (F)
    parameter real clamp_gk = 1m;     // clamp current per unit of the sense node past its swing (S)
    parameter real clamp_ws = 0.3;    // swing over which the threshold's spare current fades

    real vd, vlag, xs, steer, iup, idn, vsd, vgs, half, istage;
    real vsg, x, f, ip, gz, drive, wk, iclamp;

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

        // first stage, its steering lagging FB by one pole
        vd = V(fb, vss) - V(vref, vss);
        I(lag, vss) <+ V(lag, vss) - vd;
        I(lag, vss) <+ tstage * ddt(V(lag, vss));
        vlag = V(lag, vss);
        xs = vlag - vos;
        steer = 0.5 * (1 + tanh(s0 + xs * (s1 + xs * (s2 + xs * s3))));

        // output mirrors, each leaving saturation over its own knee near its rail
        iup = isrc * steer;
        idn = isnk * (1 - steer);
        vsd = V(vin, gate);
        vgs = V(gate, vss);
        half = 0.5 * V(vin, vss);
        istage = iup * tanh(vsd / (kp0 + kp1 * iup)) * (1 + lamp * (vsd - half))
            - idn * tanh(vgs / (kn0 + kn1 * idn)) * (1 + lamn * (vgs - half));
        I(vss, gate) <+ istage;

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
        // The threshold's spare current, clamp_isat at the idle end, helps the drive until the
        // threshold saturates, so the sense node rests partly swung just below the onset. A wall
        // ten times as stiff as the clamp keeps the node from passing its idle end.
        drive = clamp_isat * tanh(clamp_g * (vlag - clamp_von) / clamp_isat);
        wk = V(sense, vss);
        iclamp = clamp_gk * hinge(wk, 1, 0.02);
        I(sense, vss) <+ clamp_ck * ddt(wk) - drive - clamp_isat * (1 - tanh(wk / clamp_ws)) + iclamp
            - 10 * clamp_gk * hinge(-wk, 0, 0.02);
        I(vout, vss) <+ cload * ddt(V(vout, vss));
        I(vin, vss) <+ iq + kin * ip;
        I(vout, vss) <+ iout0 + kout * ip + iclamp;
    end
endmodule
