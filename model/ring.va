`include "constants.vams"
`include "disciplines.vams"

module ring(en, vctrl, band0, band1, band2, band3, band4, band5, band6,
            ph0, ph1, ph2, ph3, ph4, ph5, ph6, ph7, vdd, vss);
    inout en, vctrl, band0, band1, band2, band3, band4, band5, band6;
    inout ph0, ph1, ph2, ph3, ph4, ph5, ph6, ph7, vdd, vss;
    electrical en, vctrl, band0, band1, band2, band3, band4, band5, band6;
    electrical ph0, ph1, ph2, ph3, ph4, ph5, ph6, ph7, vdd, vss;

    // phase advance since time zero, in cycles
    electrical phase;

    parameter real f0 = 6e9 from (0:inf);
    parameter real band_step = 0.008 from [0:1);
    parameter real gain = 0.40 from [0:inf);
    parameter real vmid = 0.325;
    parameter real phase0 = 0.75;
    parameter real sharpness = 3 from (0:inf);
    parameter real rout = 100 from (0:inf);

    real supply, threshold, code, enable, freq, running, angle;

    analog begin
        supply = V(vdd, vss);
        threshold = supply / 2;

        code = (V(band0, vss) > threshold) + 2 * (V(band1, vss) > threshold)
             + 4 * (V(band2, vss) > threshold) + 8 * (V(band3, vss) > threshold)
             + 16 * (V(band4, vss) > threshold) + 32 * (V(band5, vss) > threshold)
             + 64 * (V(band6, vss) > threshold);
        enable = V(en, vss) > threshold;
        freq = enable * f0 * pow(1 - band_step, code) * (1 + gain * (V(vctrl, vss) - vmid));

        // analysis() never reads as static under ngspice, so the integrator is
        // held at zero through the operating point by time instead
        running = $abstime > 0;
        I(phase) <+ ddt(V(phase)) - running * freq + (1 - running) * V(phase);

        angle = `M_TWO_PI * (phase0 + V(phase));
        I(ph0, vss) <+ (V(ph0, vss) - threshold * (1 + tanh(sharpness * sin(angle)))) / rout;
        I(ph1, vss) <+ (V(ph1, vss) - threshold * (1 + tanh(sharpness * sin(angle - `M_PI / 4)))) / rout;
        I(ph2, vss) <+ (V(ph2, vss) - threshold * (1 + tanh(sharpness * sin(angle - `M_PI / 2)))) / rout;
        I(ph3, vss) <+ (V(ph3, vss) - threshold * (1 + tanh(sharpness * sin(angle - 3 * `M_PI / 4)))) / rout;
        I(ph4, vss) <+ (V(ph4, vss) - threshold * (1 + tanh(sharpness * sin(angle - `M_PI)))) / rout;
        I(ph5, vss) <+ (V(ph5, vss) - threshold * (1 + tanh(sharpness * sin(angle - 5 * `M_PI / 4)))) / rout;
        I(ph6, vss) <+ (V(ph6, vss) - threshold * (1 + tanh(sharpness * sin(angle - 3 * `M_PI / 2)))) / rout;
        I(ph7, vss) <+ (V(ph7, vss) - threshold * (1 + tanh(sharpness * sin(angle - 7 * `M_PI / 4)))) / rout;
    end
endmodule
