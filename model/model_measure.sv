package model_measure_pkg;

    localparam real PI = 3.14159265358979323846;

    // Fourier coefficients of a piecewise-linear record over whole periods,
    // referred to the window's start
    class tone_correlator;
        real frequency, start_s, stop_s;
        int  harmonics;
        real cosine[], sine[];
        real covered_s;

        function new(real tone_frequency, real window_start_s, int periods, int highest);
            frequency = tone_frequency;
            start_s   = window_start_s;
            stop_s    = window_start_s + real'(periods) / tone_frequency;
            harmonics = highest;
            cosine    = new[highest + 1];
            sine      = new[highest + 1];
            foreach (cosine[k]) begin
                cosine[k] = 0.0;
                sine[k]   = 0.0;
            end
            covered_s = 0.0;
        endfunction

        // trapezoids over the part of one step inside the window
        function void add(real t0, real v0, real t1, real v1);
            real low, high, v_low, v_high, omega;
            if (t1 <= t0)
                return;
            low  = (t0 > start_s) ? t0 : start_s;
            high = (t1 < stop_s) ? t1 : stop_s;
            if (high <= low)
                return;
            v_low  = v0 + (v1 - v0) * (low - t0) / (t1 - t0);
            v_high = v0 + (v1 - v0) * (high - t0) / (t1 - t0);
            for (int k = 0; k <= harmonics; k++) begin
                omega     = 2.0 * PI * frequency * real'(k);
                cosine[k] += 0.5 * (high - low) * (v_low * $cos(omega * (low - start_s))
                                                   + v_high * $cos(omega * (high - start_s)));
                sine[k]   += 0.5 * (high - low) * (v_low * $sin(omega * (low - start_s))
                                                   + v_high * $sin(omega * (high - start_s)));
            end
            covered_s += high - low;
        endfunction

        function bit complete();
            return covered_s >= (stop_s - start_s) * (1.0 - 1.0e-9);
        endfunction

        function real mean();
            return cosine[0] / (stop_s - start_s);
        endfunction

        // peak amplitude of harmonic k
        function real amplitude(int k);
            return 2.0 / (stop_s - start_s) * $sqrt(cosine[k] ** 2 + sine[k] ** 2);
        endfunction

        // phase of harmonic k as A sin(k w t + phase)
        function real phase_deg(int k);
            return $atan2(cosine[k], sine[k]) * 180.0 / PI;
        endfunction

        function real hd_dbc(int k);
            return 20.0 * $log10(amplitude(k) / amplitude(1));
        endfunction

        // harmonics 2 to highest against the fundamental
        function real thd_dbc(int highest);
            real power = 0.0;
            for (int k = 2; k <= highest; k++)
                power += amplitude(k) ** 2;
            return 10.0 * $log10(power / amplitude(1) ** 2);
        endfunction
    endclass

    // angle folded into (-180, 180]
    function automatic real fold_deg(real angle);
        while (angle > 180.0)
            angle -= 360.0;
        while (angle <= -180.0)
            angle += 360.0;
        return angle;
    endfunction

endpackage
