`include "constants.vams"
`include "disciplines.vams"

// slip is the ring's phase ahead of a ring running at fnom, in ring cycles; it is a terminal
// so that a bench can read the divided edges from it rather than from the sampled fb
module ring_divided(vctrl, fb, slip, vdd, vss);
    inout vctrl, fb, slip, vdd, vss;
    electrical vctrl, fb, slip, vdd, vss;

    parameter real fnom = 4.5e9 from (0:inf);
    parameter real f0 = 4.5e9 from (0:inf);
    parameter real vfit = 0.35;
    parameter real gain = 1.8e9;
    parameter real curvature = 0;
    parameter real divide = 18 from [1:inf);
    parameter real phase0 = 0;
    parameter real sharpness = 100 from (0:inf);
    parameter real rout = 100 from (0:inf);
    parameter real fine_step = 0 from [0:inf);
    parameter real fine_window = 0.06 from [0:0.25);
    parameter real fine_until = 0 from [0:inf);

    real dv, freq, running, cycles, fraction, away;

    analog begin
        dv = V(vctrl, vss) - vfit;
        freq = f0 + gain * dv + curvature * dv * dv;

        // the node holds only the slip against fnom, so it stays near one cycle and the
        // tolerances act on picoseconds; the whole phase would reach thousands of cycles
        running = $abstime > 0;
        I(slip) <+ ddt(V(slip)) - running * (freq - fnom) + (1 - running) * V(slip);

        cycles = phase0 + (fnom * $abstime + V(slip)) / divide;
        I(fb, vss) <+ (V(fb, vss) - V(vdd, vss) / 2 * (1 + tanh(sharpness * sin(`M_TWO_PI * cycles)))) / rout;

        // the detector and pump switch only near the divided edges, so the step is held short in a window
        // around each edge of fb and through the power-up, and may grow in between
        fraction = cycles - floor(cycles);
        away = min(min(fraction, 1 - fraction), abs(fraction - 0.5));
        if (fine_step > 0 && (away < fine_window || $abstime < fine_until))
            $bound_step(fine_step);
    end
endmodule
