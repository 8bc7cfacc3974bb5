`include "disciplines.vams"

module kohstrip(in, out, trim3, trim2, trim1, trim0, pol, vdd, vss);
    inout in, out, trim3, trim2, trim1, trim0, pol, vdd, vss;
    electrical in, out, trim3, trim2, trim1, trim0, pol, vdd, vss;
    electrical csa, csa_int, low, shaped1, shaped2;

    // charge amplifier, defaults from the model bench at tt on the extracted core
    parameter real cf0 = 253.8e-15 from (0:inf);
    parameter real cf_unit = 3.29e-15 from [0:inf);
    parameter real a0 = 5000 from (0:inf);
    parameter real cdet = 10e-12 from [0:inf);
    parameter real cin = 0 from [0:inf);
    parameter real tau_k = 13.9e-6 from (0:inf);
    parameter real tau_rise = 6.7e-9 from (0:inf);
    parameter real vin = 0.717;
    parameter real rin = 1 from (0:inf);

    // leakage
    parameter real ileak = 10e-9;
    parameter real leak_slope = -55.3e3;

    // shaper
    parameter real tau = 46.5e-9 from (0:inf);
    parameter real g = 29.2 from (0:inf);
    parameter real vbase = 0.408;

    // logic inputs
    parameter real vlogic = 0.01 from (0:inf);

    // internal states carry their volts on this capacitance, for currents near the input's
    parameter real cstate = 1e-12 from (0:inf);

    real half, code, cf, cf_eff, i_in, sign, step;

    analog begin
        half = V(vdd, vss) / 2;

        // trim code and feedback capacitance
        code = 8 * (1 + tanh((V(trim3, vss) - half) / vlogic)) / 2
             + 4 * (1 + tanh((V(trim2, vss) - half) / vlogic)) / 2
             + 2 * (1 + tanh((V(trim1, vss) - half) / vlogic)) / 2
             + (1 + tanh((V(trim0, vss) - half) / vlogic)) / 2;
        cf = cf0 + code * cf_unit;
        cf_eff = cf * (1 + (cdet + cin) / (a0 * cf));

        // input held at its rest level; the leakage is taken out by the compensation
        I(in, vss) <+ (V(in, vss) - vin) / rin;
        i_in = (V(in, vss) - vin) / rin - ileak;

        // charge on cf_eff, returned by the krummenacher network
        I(csa_int, vss) <+ ddt(cf_eff * V(csa_int, vss)) + cf_eff * V(csa_int, vss) / tau_k + i_in;

        // closed-loop rise and leakage shift; csa is csa_out less its rest without leakage
        I(csa, vss) <+ cstate * ((V(csa, vss) - V(csa_int, vss) - leak_slope * ileak) / tau_rise + ddt(V(csa, vss)));

        // polarity stage
        sign = tanh((half - V(pol, vss)) / vlogic);
        step = sign * V(csa, vss);

        // cr-rc2 shaper
        I(low, vss) <+ cstate * ((V(low, vss) - step) / tau + ddt(V(low, vss)));
        I(shaped1, vss) <+ cstate * ((V(shaped1, vss) - step + V(low, vss)) / tau + ddt(V(shaped1, vss)));
        I(shaped2, vss) <+ cstate * ((V(shaped2, vss) - V(shaped1, vss)) / tau + ddt(V(shaped2, vss)));
        V(out, vss) <+ vbase + g * V(shaped2, vss);
    end
endmodule
