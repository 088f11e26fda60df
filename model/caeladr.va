`include "constants.vams"
`include "disciplines.vams"

module caeladr_va(vdd, vss, in, out, vref, cal, trim6, trim5, trim4, trim3, trim2, trim1, trim0, cmp);
    inout vdd, vss, in, out, vref, cal, trim6, trim5, trim4, trim3, trim2, trim1, trim0, cmp;
    electrical vdd, vss, in, out, vref, cal, trim6, trim5, trim4, trim3, trim2, trim1, trim0, cmp;
    electrical first, second;

    // open loop: dc gain, then gain-bandwidth product and second pole at three input levels
    parameter real gain = 1e4 from (1:inf);
    parameter real level_low = 0.15;
    parameter real level_mid = 0.9 from (level_low:inf);
    parameter real level_high = 1.65 from (level_mid:inf);
    parameter real gbw_low = 13e6 from (0:inf);
    parameter real gbw_mid = 13e6 from (0:inf);
    parameter real gbw_high = 13e6 from (0:inf);
    parameter real pole2_low = 50e6 from (0:inf);
    parameter real pole2_mid = 50e6 from (0:inf);
    parameter real pole2_high = 50e6 from (0:inf);
    parameter real slew_rise = 5e6 from (0:inf);
    parameter real slew_fall = 5e6 from (0:inf);

    // calibration mode: open loop without the Miller capacitors, and no slew limit of its own
    parameter real gbw_cal = 200e6 from (0:inf);

    // offset in drive mode at code 64, and its change for one code
    parameter real offset = 0;
    parameter real trim_step = 0.23e-3 from (0:inf);

    // output limits with the load, from each rail
    parameter real headroom_low = 0.02 from [0:inf);
    parameter real headroom_high = 0.02 from [0:inf);

    // smoothing widths and the sense output's resistance
    parameter real logic_width = 0.02 from (0:inf);
    parameter real rail_width = 0.005 from (0:inf);
    parameter real cmp_resistance = 1e3 from (0:inf);

    real supply, middle, mode, code, trim_offset, plus, minus, error, scale, gbw, pole2;
    real knee_rise, knee_fall, drive, low, high, over, under, cmp_level;

    analog function real logistic;
        input x;
        real x;
        logistic = 0.5 * (1 + tanh(0.5 * x));
    endfunction

    // smooth max(x, 0)
    analog function real ramp;
        input x, width;
        real x, width;
        ramp = max(x, 0) + width * ln(1 + exp(-abs(x) / width));
    endfunction

    // straight lines through three points, flat beyond the ends
    analog function real between;
        input x, x0, x1, x2, y0, y1, y2;
        real x, x0, x1, x2, y0, y1, y2;
        if (x <= x0)
            between = y0;
        else if (x <= x1)
            between = y0 + (y1 - y0) * (x - x0) / (x1 - x0);
        else if (x <= x2)
            between = y1 + (y2 - y1) * (x - x1) / (x2 - x1);
        else
            between = y2;
    endfunction

    analog begin
        supply = V(vdd, vss);
        middle = 0.5 * supply;

        // mode and trim code
        mode = logistic((V(cal, vss) - middle) / logic_width);
        code = 64 * logistic((V(trim6, vss) - middle) / logic_width)
             + 32 * logistic((V(trim5, vss) - middle) / logic_width)
             + 16 * logistic((V(trim4, vss) - middle) / logic_width)
             + 8 * logistic((V(trim3, vss) - middle) / logic_width)
             + 4 * logistic((V(trim2, vss) - middle) / logic_width)
             + 2 * logistic((V(trim1, vss) - middle) / logic_width)
             + logistic((V(trim0, vss) - middle) / logic_width);

        // a higher code lowers the offset; the rounding unit adds half a step while calibrating
        trim_offset = offset - trim_step * (code - 64) + mode * 0.5 * trim_step;

        // follower in drive mode, both inputs on vref while calibrating
        plus = (1 - mode) * V(in, vss) + mode * V(vref, vss);
        minus = (1 - mode) * V(out, vss) + mode * V(vref, vss);
        error = plus - minus + trim_offset;

        // bandwidth at the present input level. Both pole equations are divided by
        // a fixed rate, so that no time derivative carries a factor that moves with the input.
        scale = `M_TWO_PI * gbw_mid;
        gbw = `M_TWO_PI * ((1 - mode) * between(plus, level_low, level_mid, level_high, gbw_low, gbw_mid, gbw_high)
                           + mode * gbw_cal);
        pole2 = `M_TWO_PI * between(plus, level_low, level_mid, level_high, pole2_low, pole2_mid, pole2_high);

        // first stage: dc gain, dominant pole at gbw / gain, and slew limit
        knee_rise = slew_rise / gbw;
        knee_fall = slew_fall / gbw;
        if (error > 0)
            drive = knee_rise * tanh(error / knee_rise);
        else
            drive = knee_fall * tanh(error / knee_fall);
        drive = (1 - mode) * drive + mode * error;

        // the first node stops at the output limits, so an open-loop output leaves the rail at once
        low = headroom_low;
        high = supply - headroom_high;
        over = ramp(V(first, vss) - high, rail_width);
        under = ramp(low - V(first, vss), rail_width);
        I(first, vss) <+ ddt(V(first, vss)) / scale
                         + gbw / scale * ((V(first, vss) - middle) / gain - drive)
                         + 100 * (over - under);

        // second pole
        I(second, vss) <+ ddt(V(second, vss)) / scale + pole2 / scale * (V(second, vss) - V(first, vss));

        // the output is stiff, as in closed loop; a series resistance would only add a pole with the load
        V(out, vss) <+ V(second, vss);
        cmp_level = supply * (1 - logistic((V(out, vss) - middle) / logic_width));
        I(cmp, vss) <+ (V(cmp, vss) - cmp_level) / cmp_resistance;
    end

endmodule
