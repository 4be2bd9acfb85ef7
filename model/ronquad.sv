module ronquad #(
    // near the design at tt, for runs without a fit
    parameter real a1 = 6.4,
    parameter real a3 = -43.0,
    parameter real f_pole = 300e6,
    parameter real t_wake = 250e-9,
    parameter real idd_on = 2.8e-3,
    parameter real idd_pd = 0.2e-6
) (
    input real rf,
    input real lo,
    input logic pd,
    output real if_out,
    output real idd
);
    timeunit 1s;
    timeprecision 1fs;

    localparam real pi = 3.14159265358979323846;

    logic awake;
    real mixed = 0.0;
    real filtered = 0.0;
    real updated_at = 0.0;

    function automatic real nan();
        return $bitstoreal(64'h7ff8_0000_0000_0000);
    endfunction

    function automatic real sign_of(input real value);
        if (value > 0.0)
            return 1.0;
        else if (value < 0.0)
            return -1.0;
        else if (value == 0.0)
            return 0.0;
        return nan();
    endfunction

    // wake-up timer, restarted by every release of pd
    always begin
        awake = 1'b0;
        wait (pd === 1'b0);
        fork
            #(t_wake) awake = 1'b1;
            @(pd);
        join_any
        disable fork;
        if (pd === 1'b0)
            @(pd);
    end

    initial
        if (!(f_pole > 0.0) || !(t_wake >= 0.0))
            $fatal(1, "ronquad: f_pole must be positive and t_wake not negative");

    // if_out = w(t) * lpf{(a1 x + a3 x^3) sgn(lo)}
    always @(rf, lo, pd, awake) begin
        real now;
        real x;
        real w;

        // The mixer output is held between events, so stepping the pole over
        // the exact elapsed time is exact for any spacing of the events.
        now = $realtime;
        if (now > updated_at)
            filtered = mixed + (filtered - mixed) * $exp(-2.0 * pi * f_pole * (now - updated_at));
        updated_at = now;
        x = rf;
        mixed = (a1 * x + a3 * x ** 3) * sign_of(lo);

        // An unknown pd makes both outputs NaN. A NaN or infinite input stays
        // NaN in the filter, and w multiplies rather than selects, so the NaN
        // shows even while pd is high.
        case (pd)
            1'b0: begin
                w = awake ? 1.0 : 0.0;
                idd = idd_on;
            end
            1'b1: begin
                w = 0.0;
                idd = idd_pd;
            end
            default: begin
                w = nan();
                idd = nan();
            end
        endcase
        if_out = w * filtered;
    end
endmodule
