`include "constants.vams"
`include "disciplines.vams"

module ring_fb(en, vctrl, band0, band1, band2, band3, band4, band5, band6,
               prog0, prog1, prog2, swallow0, swallow1, fb, vdd, vss);
    inout en, vctrl, band0, band1, band2, band3, band4, band5, band6;
    inout prog0, prog1, prog2, swallow0, swallow1, fb, vdd, vss;
    electrical en, vctrl, band0, band1, band2, band3, band4, band5, band6;
    electrical prog0, prog1, prog2, swallow0, swallow1, fb, vdd, vss;

    // divided phase ahead of a clock at fnom, in divider cycles
    electrical slip;

    parameter real f0 = 6e9 from (0:inf);
    parameter real band_step = 0.008 from [0:1);
    parameter real gain = 0.40 from [0:inf);
    parameter real vmid = 0.325;
    parameter real fnom = 250e6 from (0:inf);
    parameter real phase0 = 0;
    parameter real sharpness = 100 from (0:inf);
    parameter real rout = 100 from (0:inf);

    real threshold, code, modulus, enable, freq, running, cycles;

    analog begin
        threshold = V(vdd, vss) / 2;

        code = (V(band0, vss) > threshold) + 2 * (V(band1, vss) > threshold)
             + 4 * (V(band2, vss) > threshold) + 8 * (V(band3, vss) > threshold)
             + 16 * (V(band4, vss) > threshold) + 32 * (V(band5, vss) > threshold)
             + 64 * (V(band6, vss) > threshold);
        modulus = 4 * ((V(prog0, vss) > threshold) + 2 * (V(prog1, vss) > threshold)
                + 4 * (V(prog2, vss) > threshold))
                + (V(swallow0, vss) > threshold) + 2 * (V(swallow1, vss) > threshold);
        if (modulus < 1)
            modulus = 1;
        enable = V(en, vss) > threshold;
        freq = enable * f0 * pow(1 - band_step, code) * (1 + gain * (V(vctrl, vss) - vmid));

        // the node holds only the slip against fnom, so that the tolerances act on a
        // fraction of a cycle rather than on the thousands of cycles of a long run
        running = $abstime > 0;
        I(slip) <+ ddt(V(slip)) - running * (freq / modulus - fnom) + (1 - running) * V(slip);

        cycles = phase0 + fnom * $abstime + V(slip);
        I(fb, vss) <+ (V(fb, vss) - threshold * (1 + tanh(sharpness * sin(`M_TWO_PI * cycles)))) / rout;
    end
endmodule
