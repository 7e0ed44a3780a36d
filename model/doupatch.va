`include "constants.vams"
`include "disciplines.vams"

module doupatch(vdd, vss, in, vclamp, vref, rng, out);
    inout vdd, vss, in, vclamp, vref, rng, out;
    electrical vdd, vss, in, vclamp, vref, rng, out;
    electrical pole, tia;

    // range network
    parameter real rf10 = 10e6 from (0:inf);
    parameter real cf10 = 0.5e-12 from [0:inf);
    parameter real rf1 = 1e6 from (0:inf);
    parameter real cf1 = 5e-12 from [0:inf);

    // rf temperature coefficient, off unless tc = 1
    parameter integer tc = 0 from [0:1];
    parameter real tc1 = -2.47e-3;
    parameter real tc2 = 2.7e-6;
    parameter real tnom = 25;

    // amplifier
    parameter real gbw = 20e6 from (0:inf);
    parameter real a0 = 1e5 from (1:inf);
    parameter real cin = 1.5e-12 from [0:inf);

    // input current noise, white in A^2/Hz, 1/f at 1 Hz in A^2/Hz
    parameter real nwhite = 0 from [0:inf);
    parameter real nflicker = 0 from [0:inf);

    // input leakage, doubling every tdouble kelvin from ileak at tleak
    parameter real ileak = 0;
    parameter real tleak = 70;
    parameter real tdouble = 10 from (0:inf);

    // range pin threshold width
    parameter real vsel = 0.05 from (0:inf);

    real celsius, scale, sel, rf, cf;

    analog begin
        celsius = $temperature - `P_CELSIUS0;
        scale = (tc == 1) ? 1 + tc1*(celsius - tnom) + tc2*(celsius - tnom)*(celsius - tnom) : 1;

        // rng low selects 10 Mohm
        sel = 1/(1 + exp(-(V(rng, vss) - V(vdd, vss)/2)/vsel));
        rf = scale*((1 - sel)*rf10 + sel*rf1);
        cf = (1 - sel)*cf10 + sel*cf1;

        // one-pole amplifier: a0 at dc, gbw unity-gain frequency
        I(pole) <+ V(pole)/a0 + ddt(V(pole))/(2*`M_PI*gbw) - V(vclamp, in);
        V(tia) <+ V(pole);

        // electrode node
        I(in, vss) <+ cin*ddt(V(in, vss));
        I(in, tia) <+ V(in, tia)/rf + cf*ddt(V(in, tia));
        I(in, vss) <+ ileak*pow(2, (celsius - tleak)/tdouble);
        I(in, vss) <+ white_noise(nwhite, "white");
        I(in, vss) <+ flicker_noise(nflicker, 1, "flicker");

        // difference amplifier
        V(out, vss) <+ V(vclamp, vss) + V(vref, vss) - V(tia, vss);
    end
endmodule
