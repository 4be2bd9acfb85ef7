module tone_bench;
    timeunit 1s;
    timeprecision 1fs;

    // model
    parameter real a1 = 6.4;
    parameter real a3 = -43.0;
    parameter real f_pole = 300e6;
    parameter real t_wake = 250e-9;
    parameter real idd_on = 2.8e-3;
    parameter real idd_pd = 0.2e-6;

    // stimulus
    parameter real amp = 0.02;
    parameter integer tones = 1;
    parameter real f_lo = 2.4e9;
    parameter real f_if = 10e6;
    parameter real f_space = 1e6;
    parameter real lo_v = 0.6;
    parameter integer pd_high = 0;
    parameter real t_settle = 100e-9;

    // 6.4 ps divides both windows, and the LO crossings fall on 48 evenly
    // spread phases of it, so the sampled LO keeps the 2/pi of a continuous
    // one to better than 0.001 dB
    parameter real step = 6.4e-12;

    localparam real pi = 3.14159265358979323846;
    localparam real lo_edge = 40e-12;

    real rf;
    real lo;
    logic pd;
    real if_out;
    real idd;

    ronquad #(
        .a1(a1), .a3(a3), .f_pole(f_pole), .t_wake(t_wake),
        .idd_on(idd_on), .idd_pd(idd_pd)
    ) dut (
        .rf(rf), .lo(lo), .pd(pd), .if_out(if_out), .idd(idd)
    );

    function automatic bit finite(input real value);
        return value - value == 0.0;
    endfunction

    // lo_p rises from 0 at the start of each period and falls at half
    // period, both over lo_edge, and lo_n is its complement
    function automatic real bench_lo(input real time_s);
        real period;
        real phase;
        real lo_p;
        period = 1.0 / f_lo;
        phase = time_s - period * $floor(time_s / period);
        if (phase < lo_edge)
            lo_p = lo_v * phase / lo_edge;
        else if (phase < 0.5 * period)
            lo_p = lo_v;
        else if (phase < 0.5 * period + lo_edge)
            lo_p = lo_v * (1.0 - (phase - 0.5 * period) / lo_edge);
        else
            lo_p = 0.0;
        return lo_p - (lo_v - lo_p);
    endfunction

    function automatic real bench_rf(input real time_s);
        real f_rf;
        f_rf = f_lo + f_if;
        if (tones == 1)
            return amp * $sin(2.0 * pi * f_rf * time_s);
        return amp * ($sin(2.0 * pi * f_rf * time_s) + $sin(2.0 * pi * (f_rf + f_space) * time_s));
    endfunction

    real frequency [0:3];
    real sum_cos [0:3];
    real sum_sin [0:3];
    real amplitude [0:3];
    integer frequency_count;

    real window;
    real step_fs;
    longint half_fs;
    longint window_steps;
    longint settle_steps;
    real sample_time;
    real peak;

    initial begin
        // parameter checks
        if (tones != 1 && tones != 2)
            $fatal(1, "tones must be 1 or 2, not %0d", tones);
        if (pd_high != 0 && pd_high != 1)
            $fatal(1, "pd_high must be 0 or 1, not %0d", pd_high);
        if (!(amp > 0.0) || !(f_lo > 0.0) || !(f_if > 0.0) || !(f_space > 0.0) || !(lo_v > 0.0))
            $fatal(1, "amp, f_lo, f_if, f_space and lo_v must be positive");
        if (!(t_settle >= 0.0) || !(t_wake >= 0.0) || !(f_pole > 0.0))
            $fatal(1, "t_settle and t_wake must not be negative, f_pole must be positive");

        window = tones == 1 ? 5.0 / f_if : 1.0 / f_space;
        step_fs = step * 1e15;
        if (!(step_fs >= 2.0) || $abs(step_fs - $rtoi(step_fs + 0.5)) > 1e-6)
            $fatal(1, "step %g s is not a whole number of fs", step);
        step_fs = $rtoi(step_fs + 0.5);
        half_fs = $rtoi(step_fs) / 2;
        window_steps = $rtoi(window / step + 0.5);
        if ($abs(window_steps * step - window) > 1e-6 * step)
            $fatal(1, "window %g s is not a whole number of %g s steps", window, step);
        settle_steps = $rtoi($ceil((t_wake + t_settle) / step));

        // The pole starts from rest at time 0, and its transient must be down
        // to 6e-6 when the window opens.
        if (2.0 * pi * f_pole * settle_steps * step < 12.0)
            $fatal(1, "t_wake + t_settle is shorter than 12 time constants of f_pole");

        if (tones == 1) begin
            frequency_count = 1;
            frequency[0] = f_if;
        end else begin
            frequency_count = 4;
            frequency[0] = f_if;
            frequency[1] = f_if + f_space;
            frequency[2] = f_if - f_space;
            frequency[3] = f_if + 2.0 * f_space;
        end
        for (int bin = 0; bin < frequency_count; bin++) begin
            sum_cos[bin] = 0.0;
            sum_sin[bin] = 0.0;
        end
        peak = 0.0;

        // The grid starts 1 fs after the LO, so that no sample lands on an LO
        // crossing, where rounding would pick the sign of sgn(lo).
        pd = pd_high ? 1'b1 : 1'b0;
        #(1e-15);

        // drive on the grid, read half a step later
        for (longint index = 0; index < settle_steps + window_steps; index++) begin
            sample_time = $realtime;
            rf = bench_rf(sample_time);
            lo = bench_lo(sample_time);
            if ($abs(lo) < 1e-9 * lo_v)
                $fatal(1, "sample at %g s falls on an LO crossing", sample_time);
            #(half_fs * 1e-15);

            if (!finite(if_out) || !finite(idd))
                $fatal(1, "output is not a number at %g s: if_out %g, idd %g", sample_time, if_out, idd);
            if (index >= settle_steps) begin
                for (int bin = 0; bin < frequency_count; bin++) begin
                    sum_cos[bin] += if_out * $cos(2.0 * pi * frequency[bin] * sample_time);
                    sum_sin[bin] += if_out * $sin(2.0 * pi * frequency[bin] * sample_time);
                end
                if ($abs(if_out) > peak)
                    peak = $abs(if_out);
            end
            #((step_fs - half_fs) * 1e-15);
        end

        for (int bin = 0; bin < frequency_count; bin++)
            amplitude[bin] = 2.0 / window_steps * $sqrt(sum_cos[bin] ** 2 + sum_sin[bin] ** 2);

        // figures
        if (pd_high) begin
            $display("if_peak_v = %.9g", peak);
        end else if (tones == 1) begin
            $display("if_v = %.9g", amplitude[0]);
            $display("gain_db = %.6f", 20.0 * $log10(amplitude[0] / amp));
        end else begin
            $display("if_v = %.9g", amplitude[0]);
            $display("if2_v = %.9g", amplitude[1]);
            $display("im3_low_v = %.9g", amplitude[2]);
            $display("im3_high_v = %.9g", amplitude[3]);
        end
        $display("idd_a = %.9g", idd);
        $finish;
    end
endmodule
