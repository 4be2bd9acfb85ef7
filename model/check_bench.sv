module check_bench;
    timeunit 1s;
    timeprecision 1fs;

    localparam real a1 = 5.0;
    localparam real a3 = -20.0;
    localparam real f_pole = 300e6;
    localparam real t_wake = 200e-9;
    localparam real idd_on = 2.7e-3;
    localparam real idd_pd = 0.2e-6;

    localparam real amp = 0.02;
    localparam real f_lo = 2.4e9;
    localparam real f_if = 10e6;
    localparam real f_space = 1e6;
    localparam real lo_v = 0.6;
    localparam real lo_edge = 40e-12;
    localparam real step = 6.4e-12;
    localparam longint half_fs = 3200;
    localparam real pi = 3.14159265358979323846;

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

    function automatic real db(input real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    function automatic real pole_gain(input real frequency);
        return 1.0 / $sqrt(1.0 + (frequency / f_pole) ** 2);
    endfunction

    // differential bench LO, crossing zero lo_edge / 2 into each half period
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
        return 2.0 * lo_p - lo_v;
    endfunction

    int tones;
    real sample_time;
    real sum_cos [0:3];
    real sum_sin [0:3];
    real frequency [0:3];

    // one grid step: drive rf and lo, read the outputs half a step later
    task automatic advance();
        real f_rf;
        f_rf = f_lo + f_if;
        sample_time = $realtime;
        rf = amp * $sin(2.0 * pi * f_rf * sample_time);
        if (tones == 2)
            rf += amp * $sin(2.0 * pi * (f_rf + f_space) * sample_time);
        lo = bench_lo(sample_time);
        #(half_fs * 1e-15);
    endtask

    task automatic finish_step();
        #(step - half_fs * 1e-15);
    endtask

    task automatic require_finite();
        if (!finite(if_out) || !finite(idd))
            $fatal(1, "FAIL: output is not a number at %g s: if_out %g, idd %g", sample_time, if_out, idd);
    endtask

    task automatic clear_sums();
        for (int k = 0; k < 4; k++) begin
            sum_cos[k] = 0.0;
            sum_sin[k] = 0.0;
        end
    endtask

    task automatic accumulate();
        for (int k = 0; k < 4; k++) begin
            sum_cos[k] += if_out * $cos(2.0 * pi * frequency[k] * sample_time);
            sum_sin[k] += if_out * $sin(2.0 * pi * frequency[k] * sample_time);
        end
    endtask

    function automatic real amplitude(input int k, input longint count);
        return 2.0 / count * $sqrt(sum_cos[k] ** 2 + sum_sin[k] ** 2);
    endfunction

    task automatic check_close(input string name, input real value, input real expected, input real tolerance, input string unit);
        if (!finite(value) || $abs(value - expected) > tolerance)
            $fatal(1, "FAIL: %s is %.6g %s, expected %.6g %s within %.3g", name, value, unit, expected, unit, tolerance);
        $display("ok: %s is %.6g %s, expected %.6g %s within %.3g", name, value, unit, expected, unit, tolerance);
    endtask

    // 300 ns, 500 ns, 20 ns and 1 us of 6.4 ps steps
    localparam longint pd_steps = 46875;
    localparam longint gain_steps = 78125;
    localparam longint rest_steps = 3125;
    localparam longint two_tone_steps = 156250;

    real release_time;
    real wake_time;
    real converted;
    real fund;
    real im3_low;
    real im3_high;
    real if_phase;
    real expected_phase;
    real iip3_v;

    initial begin
        frequency[0] = f_if;
        frequency[1] = f_if + f_space;
        frequency[2] = f_if - f_space;
        frequency[3] = f_if + 2.0 * f_space;
        tones = 1;

        // the grid starts 1 fs after the LO, so no sample lands on a crossing
        pd = 1'b1;
        #(1e-15);

        // power-down, 300 ns
        for (longint index = 0; index < pd_steps; index++) begin
            advance();
            require_finite();
            if (if_out != 0.0)
                $fatal(1, "FAIL: if_out is %g V at %g s with pd high", if_out, sample_time);
            if (idd != idd_pd)
                $fatal(1, "FAIL: idd is %g A at %g s with pd high", idd, sample_time);
            finish_step();
        end
        $display("ok: if_out is exactly 0 V and idd is %g A at every sample of %0d with pd high", idd_pd, pd_steps);

        // release, then nothing until t_wake
        pd = 1'b0;
        release_time = $realtime;
        wake_time = release_time + t_wake;
        while ($realtime < wake_time - 0.5 * step) begin
            advance();
            require_finite();
            if (idd != idd_on)
                $fatal(1, "FAIL: idd is %g A at %g s with pd low", idd, sample_time);
            if (if_out != 0.0)
                $fatal(1, "FAIL: if_out is %g V at %g s, %g s after release", if_out, sample_time, sample_time - release_time);
            finish_step();
        end
        $display("ok: if_out is exactly 0 V and idd is %g A for t_wake (%g s) after release", idd_on, t_wake);

        // gain over five IF cycles from t_wake on
        clear_sums();
        for (longint index = 0; index < gain_steps; index++) begin
            advance();
            require_finite();
            if (index == 0 && (if_out == 0.0 || sample_time - wake_time > 0.5 * step))
                $fatal(1, "FAIL: no IF in the first step after t_wake, at %g s", sample_time);
            accumulate();
            finish_step();
        end
        converted = 2.0 / pi * pole_gain(f_if) * (a1 * amp + 0.75 * a3 * amp ** 3);
        check_close("single-tone gain", db(amplitude(0, gain_steps) / amp), db(converted / amp), 0.01, "dB");

        // the IF is (2/pi) |H| cos(w_if t + w_lo t_cross - atan(f_if / f_pole)), with
        // the LO crossing at t_cross = lo_edge / 2
        if_phase = $atan2(-sum_sin[0], sum_cos[0]);
        expected_phase = 2.0 * pi * f_lo * 0.5 * lo_edge - $atan(f_if / f_pole);
        if_phase = if_phase - expected_phase;
        if_phase = if_phase - 2.0 * pi * $floor(if_phase / (2.0 * pi) + 0.5);
        check_close("IF phase error", if_phase * 180.0 / pi, 0.0, 0.2, "deg");

        // two tones, settled for 20 ns, then 1 / f_space
        tones = 2;
        for (longint index = 0; index < rest_steps; index++) begin
            advance();
            require_finite();
            finish_step();
        end
        clear_sums();
        for (longint index = 0; index < two_tone_steps; index++) begin
            advance();
            require_finite();
            accumulate();
            finish_step();
        end
        fund = 2.0 / pi * pole_gain(f_if) * (a1 * amp + 2.25 * a3 * amp ** 3);
        im3_low = 2.0 / pi * pole_gain(f_if - f_space) * 0.75 * $abs(a3) * amp ** 3;
        im3_high = 2.0 / pi * pole_gain(f_if + 2.0 * f_space) * 0.75 * $abs(a3) * amp ** 3;
        check_close("fundamental at f_if", db(amplitude(0, two_tone_steps) / fund), 0.0, 0.01, "dB");
        check_close("IM3 at f_if - f_space", db(amplitude(2, two_tone_steps) / im3_low), 0.0, 0.02, "dB");
        check_close("IM3 at f_if + 2 f_space", db(amplitude(3, two_tone_steps) / im3_high), 0.0, 0.02, "dB");
        iip3_v = amp * $sqrt(amplitude(0, two_tone_steps) / $max(amplitude(2, two_tone_steps), amplitude(3, two_tone_steps)));
        check_close("IIP3 amplitude", db(iip3_v), db($sqrt(4.0 / 3.0 * a1 / $abs(a3))), 0.1, "dBV");

        // an unknown pd reads NaN on both outputs
        pd = 1'bx;
        advance();
        if (if_out == if_out || idd == idd)
            $fatal(1, "FAIL: pd = x gives if_out %g V and idd %g A, not NaN", if_out, idd);
        finish_step();
        $display("ok: pd = x gives NaN on if_out and idd");

        // a NaN input stays NaN, also once pd is known again
        pd = 1'b0;
        advance();
        require_finite();
        finish_step();
        rf = $bitstoreal(64'h7ff8_0000_0000_0000);
        #(half_fs * 1e-15);
        for (int index = 0; index < 4; index++) begin
            advance();
            if (if_out == if_out)
                $fatal(1, "FAIL: if_out is %g V after a NaN input", if_out);
            finish_step();
        end
        $display("ok: a NaN input leaves if_out NaN");

        $display("PASS");
        $finish;
    end
endmodule
