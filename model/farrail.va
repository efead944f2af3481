// farrail regulator macromodel

`include "disciplines.vams"
`include "constants.vams"

module farrail_model(vin, vss, vout, vref);
    inout vin, vss, vout, vref;
    electrical vin, vss, vout, vref;
    electrical gate, mil;

    // first stage
    parameter real gm1 = 96u;         // one side of the pair (S)
    parameter real r1 = 1.0M;         // output resistance at GATE (ohm)
    parameter real c1 = 0.9p;         // GATE to VIN, pass gate and wiring (F)
    parameter real vmid = 0.9;        // GATE where the stage's output current is zero (V)
    parameter real isrc = 20u;        // largest current into GATE (A)
    parameter real isnk = 20u;        // largest current out of GATE (A)
    parameter real vglo = 0.2;        // floor of the GATE swing (V)
    parameter real vghi = 1.5;        // ceiling of the GATE swing with FB at VREF (V)
    parameter real kghi = 1.0;        // rise of the ceiling per volt of FB above VREF

    // compensation
    parameter real cc = 7.3p;         // Miller capacitor, GATE to MIL (F)
    parameter real cgd = 0.1p;        // pass device gate to drain (F)
    parameter real rzref = 650;       // R_z at the reference pass current (ohm)
    parameter real ipref = 0.15m;     // reference pass current (A)
    parameter real zexp = 0.7;        // R_z falls as the pass current to this power

    // pass device, EKV form
    parameter real ispec = 1m;        // specific current (A)
    parameter real vtp = 0.9;         // threshold as a source-gate voltage (V)
    parameter real np = 1.5;          // slope factor
    parameter real lambda = 0.1;      // relative current change per volt of Vsd (1/V)
    parameter real vsd0 = 0.6;        // Vsd at which the pass device was characterised (V)

    // divider, load and supply
    parameter real beta = 0.5;        // FB / VOUT
    parameter real rdiv = 26k;        // divider string, VOUT to VSS (ohm)
    parameter real cload = 200p;      // decoupling (F)
    parameter real iq = 25u;          // core supply current at no pass current (A)
    parameter real kin = 0.01;        // core supply current per pass current, the replica
    parameter real iout0 = 1u;        // current into the core's VOUT pin at no pass current (A)
    parameter real kout = 0.01;       // current into the core's VOUT pin per pass current

    // smoothing
    parameter real vsoft = 5m;        // width of the swing clamp's knee (V)

    real vd, itry, blend, istage, gclamp, high, low;
    real vsg, x, f, ip, gz;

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

    analog begin
        // first stage, slew-limited on each side
        vd = beta * V(vout, vss) - V(vref, vss);
        itry = gm1 * vd;
        blend = 0.5 * (1 + tanh(itry / (0.01 * isrc)));
        istage = blend * isrc * tanh(itry / isrc) + (1 - blend) * isnk * tanh(itry / isnk);
        I(vss, gate) <+ istage;
        I(gate, vss) <+ (V(gate, vss) - vmid) / r1;
        I(gate, vin) <+ c1 * ddt(V(gate, vin));

        // swing floor, and a ceiling that the output device's triode region lifts with the overdrive
        gclamp = (isrc + isnk) / vsoft;
        high = vsoft * softplus((V(gate, vss) - vghi - kghi * vd) / vsoft);
        low = vsoft * softplus((vglo - V(gate, vss)) / vsoft);
        I(gate, vss) <+ gclamp * (high - low);

        // pass device, never sinking current
        vsg = V(vin, gate);
        x = (vsg - vtp) / (np * $vt);
        f = softplus(x / 2);
        ip = ispec * f * f * exp(lambda * (V(vin, vout) - vsd0));
        I(vin, vout) <+ ip;
        I(gate, vout) <+ cgd * ddt(V(gate, vout));

        // Miller capacitor and nulling resistor, R_z following the pass current
        gz = pow((ip + 1n) / ipref, zexp) / rzref;
        I(gate, mil) <+ cc * ddt(V(gate, mil));
        I(mil, vout) <+ gz * V(mil, vout);

        // divider, decoupling and quiescent current
        I(vout, vss) <+ V(vout, vss) / rdiv;
        I(vout, vss) <+ cload * ddt(V(vout, vss));
        I(vin, vss) <+ iq + kin * ip;
        I(vout, vss) <+ iout0 + kout * ip;
    end
endmodule
