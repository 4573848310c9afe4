`timescale 1ns/1ps

module model_bench;
    import felbiquad_model_pkg::*;
    import model_measure_pkg::*;

    // tester clock 2.5625 MHz, trim tone exactly 256.25 clocks
    localparam real CLK_PERIOD     = 390.244;
    localparam real TONE_PERIOD    = 256.25 * CLK_PERIOD;
    localparam real TONE_FREQUENCY = 1.0e9 / TONE_PERIOD;
    localparam real TRIM_AMPLITUDE = 0.5;

    // small-signal runs for the cutoff, 10 mV peak
    localparam real SMALL_AMPLITUDE = 0.01;
    localparam real THD_FREQUENCY   = 1.0e3;
    localparam real CUTOFF_GAIN     = 0.70710678118654752;
    localparam real CUTOFF_RESOLUTION = 1.0e-5;

    // peaking search, golden section on a log scale
    localparam real PEAK_SPAN       = 16.0;
    localparam real PEAK_RESOLUTION = 1.0e-3;
    localparam real GOLDEN          = 0.61803398874989485;

    // tester
    real        tone_amplitude = 0.0, tone_frequency = TONE_FREQUENCY;
    real        in_offset = 0.0, in_common = 0.0;
    logic [5:0] code = 6'd32;
    logic       trim_en = 1'b0, engine_drives = 1'b0;
    logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0;

    initial forever #(CLK_PERIOD / 2.0) clk = ~clk;

    real        in_diff, node1_diff, node1_common, out_diff, out_common;
    logic       in_sign, out_sign;
    logic [5:0] engine_trim;
    logic       done, fail;

    felbiquad_model filter (
        .tone_amplitude (tone_amplitude),
        .tone_frequency (tone_frequency),
        .in_offset      (in_offset),
        .in_common      (in_common),
        .trim           (engine_drives ? engine_trim : code),
        .trim_en        (trim_en),
        .in_diff        (in_diff),
        .node1_diff     (node1_diff),
        .node1_common   (node1_common),
        .out_diff       (out_diff),
        .out_common     (out_common),
        .in_sign        (in_sign),
        .out_sign       (out_sign)
    );

    // sign faults between the slicers and the engine
    localparam int SHAPE_RETURN = 0;
    localparam int SHAPE_BOUNCE = 1;

    bit invert_out = 1'b0, glitch_in = 1'b0, glitch_out = 1'b0;
    int glitch_clocks = 0, glitch_shape = SHAPE_RETURN;

    // A return drops back to the old level for glitch_clocks after one clock
    // at the new level. A bounce does that twice with one clock between.
    logic in_chatter, out_chatter;
    logic out_seen;

    initial begin
        in_chatter  = 1'b0;
        out_chatter = 1'b0;
    end
    real  dip_ns, back_ns;
    assign out_seen = invert_out ? ~out_sign : out_sign;
    assign dip_ns   = CLK_PERIOD;
    assign back_ns  = (1.0 + real'(glitch_clocks)) * CLK_PERIOD;

    always @(in_sign) begin
        in_chatter <= in_sign;
        if (glitch_in && glitch_clocks > 0) begin
            in_chatter <= #(dip_ns) ~in_sign;
            in_chatter <= #(back_ns) in_sign;
            if (glitch_shape == SHAPE_BOUNCE) begin
                in_chatter <= #(back_ns + dip_ns) ~in_sign;
                in_chatter <= #(2.0 * back_ns) in_sign;
            end
        end
    end

    always @(out_seen) begin
        out_chatter <= out_seen;
        if (glitch_out && glitch_clocks > 0) begin
            out_chatter <= #(dip_ns) ~out_seen;
            out_chatter <= #(back_ns) out_seen;
            if (glitch_shape == SHAPE_BOUNCE) begin
                out_chatter <= #(back_ns + dip_ns) ~out_seen;
                out_chatter <= #(2.0 * back_ns) out_seen;
            end
        end
    end

    felbiquad_trim engine (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .in_sign  (in_chatter),
        .out_sign (out_chatter),
        .trim     (engine_trim),
        .done     (done),
        .fail     (fail)
    );

    function automatic string load(string path);
        return filter.load(path);
    endfunction

    function automatic real natural_hz(int at_code);
        return filter.p.g1[at_code] / (2.0 * PI * $sqrt(filter.p.c1_diff * filter.p.c2_diff));
    endfunction

    // one run from rest, records over whole periods once the slowest pole has settled
    task automatic run_tone(input real frequency, input real amplitude, input real offset,
                            input int at_code, input int seed, input int periods,
                            input int harmonics, output tone_correlator input_record,
                            output tone_correlator output_record,
                            output tone_correlator node1_cm_record,
                            output tone_correlator out_cm_record);
        real settle_s, start_s, t0, t1, v0[4], v1[4];
        int  settle_periods;

        engine_drives  = 1'b0;
        code           = 6'(at_code);
        tone_frequency = frequency;
        tone_amplitude = amplitude;
        in_offset      = offset;
        filter.restart(seed);

        settle_s       = 24.0 / (2.0 * PI * natural_hz(at_code));
        settle_periods = int'($ceil(settle_s * frequency));
        start_s        = filter.origin_ns * 1.0e-9 + real'(settle_periods) / frequency;
        input_record    = new(frequency, start_s, periods, harmonics);
        output_record   = new(frequency, start_s, periods, harmonics);
        node1_cm_record = new(frequency, start_s, periods, harmonics);
        out_cm_record   = new(frequency, start_s, periods, harmonics);

        t0 = filter.last_ns * 1.0e-9;
        v0 = '{in_diff, out_diff, node1_common, out_common};
        while (!output_record.complete()) begin
            @(filter.stepped);
            t1 = filter.last_ns * 1.0e-9;
            v1 = '{in_diff, out_diff, node1_common, out_common};
            input_record.add(t0, v0[0], t1, v1[0]);
            output_record.add(t0, v0[1], t1, v1[1]);
            node1_cm_record.add(t0, v0[2], t1, v1[2]);
            out_cm_record.add(t0, v0[3], t1, v1[3]);
            t0 = t1;
            v0 = v1;
        end
    endtask

    task automatic dc_gain(input int at_code, output real gain);
        tone_correlator input_record, output_record, node1_cm_record, out_cm_record;
        run_tone(natural_hz(at_code), 0.0, SMALL_AMPLITUDE, at_code, 0, 1, 0, input_record,
                 output_record, node1_cm_record, out_cm_record);
        gain = output_record.mean() / input_record.mean();
    endtask

    task automatic tone_response(input int at_code, input real frequency, input real amplitude,
                                 output real gain, output real lag_deg);
        tone_correlator input_record, output_record, node1_cm_record, out_cm_record;
        run_tone(frequency, amplitude, 0.0, at_code, 0, 2, 1, input_record, output_record,
                 node1_cm_record, out_cm_record);
        gain    = output_record.amplitude(1) / input_record.amplitude(1);
        lag_deg = -fold_deg(output_record.phase_deg(1) - input_record.phase_deg(1));
    endtask

    // Where the gain against reference falls through sqrt(1/2), or with by_lag set where the lag
    // rises through 90 degrees, bisected on a log scale; -1 if not bracketed
    task automatic crossing_hz(input int at_code, input bit by_lag, input real reference,
                               output real crossing);
        real low, high, middle, beyond;
        int  widenings = 0;

        low  = 0.8 * natural_hz(at_code);
        high = 1.25 * natural_hz(at_code);

        past_target(at_code, low, by_lag, reference, beyond);
        while (beyond > 0.0 && widenings < 8) begin
            high = low;
            low  = low / 1.5;
            widenings++;
            past_target(at_code, low, by_lag, reference, beyond);
        end
        past_target(at_code, high, by_lag, reference, beyond);
        while (beyond < 0.0 && widenings < 8) begin
            low  = high;
            high = high * 1.5;
            widenings++;
            past_target(at_code, high, by_lag, reference, beyond);
        end
        if (widenings >= 8) begin
            crossing = -1.0;
            return;
        end

        while (high / low > 1.0 + CUTOFF_RESOLUTION) begin
            middle = $sqrt(low * high);
            past_target(at_code, middle, by_lag, reference, beyond);
            if (beyond < 0.0)
                low = middle;
            else
                high = middle;
        end
        crossing = $sqrt(low * high);
    endtask

    // positive above the crossing that crossing_hz looks for
    task automatic past_target(input int at_code, input real frequency, input bit by_lag,
                               input real reference, output real beyond);
        real gain, lag;
        tone_response(at_code, frequency, SMALL_AMPLITUDE, gain, lag);
        beyond = by_lag ? lag - 90.0 : CUTOFF_GAIN - gain / reference;
    endtask

    // -3 dB point against the dc gain
    task automatic cutoff_hz(input int at_code, output real cutoff);
        real reference;
        dc_gain(at_code, reference);
        crossing_hz(at_code, 1'b0, reference, cutoff);
    endtask

    // -90 degree point
    task automatic quadrature_hz(input int at_code, output real quadrature);
        crossing_hz(at_code, 1'b1, 1.0, quadrature);
    endtask

    // Highest gain over the dc gain in dB, 0 when the gain only falls and -1 without a -90 degree
    // point. The search runs below that point, since a second-order low-pass peaks below it.
    task automatic peaking_db(input int at_code, input real quadrature, output real peaking);
        real reference, low, high, inner_low, inner_high, gain_low, gain_high, gain, lag;

        if (!(quadrature > 0.0)) begin
            peaking = -1.0;
            return;
        end

        dc_gain(at_code, reference);
        low        = $ln(quadrature / PEAK_SPAN);
        high       = $ln(quadrature);
        inner_low  = high - GOLDEN * (high - low);
        inner_high = low + GOLDEN * (high - low);
        tone_response(at_code, $exp(inner_low), SMALL_AMPLITUDE, gain_low, lag);
        tone_response(at_code, $exp(inner_high), SMALL_AMPLITUDE, gain_high, lag);
        while (high - low > PEAK_RESOLUTION) begin
            if (gain_low > gain_high) begin
                high       = inner_high;
                inner_high = inner_low;
                gain_high  = gain_low;
                inner_low  = high - GOLDEN * (high - low);
                tone_response(at_code, $exp(inner_low), SMALL_AMPLITUDE, gain_low, lag);
            end else begin
                low        = inner_low;
                inner_low  = inner_high;
                gain_low   = gain_high;
                inner_high = low + GOLDEN * (high - low);
                tone_response(at_code, $exp(inner_high), SMALL_AMPLITUDE, gain_high, lag);
            end
        end
        gain    = (gain_low > gain_high) ? gain_low : gain_high;
        peaking = (gain > reference) ? 20.0 * $log10(gain / reference) : 0.0;
    endtask

    // 1 kHz at the fitted code, noise off
    task automatic thd_run(input real vpp, output real thd, output real hd2, output real hd3,
                           output real node1_ripple, output real out_ripple);
        tone_correlator input_record, output_record, node1_cm_record, out_cm_record;
        run_tone(THD_FREQUENCY, vpp / 2.0, 0.0, filter.p.code, 0, 2, 9, input_record,
                 output_record, node1_cm_record, out_cm_record);
        thd          = output_record.thd_dbc(9);
        hd2          = output_record.hd_dbc(2);
        hd3          = output_record.hd_dbc(3);
        node1_ripple = node1_cm_record.amplitude(2);
        out_ripple   = out_cm_record.amplitude(2);
    endtask

    // production trim of the model; amplitude 0 leaves the tone off
    task automatic run_trim(input int seed, input real amplitude, output logic [5:0] result,
                            output logic result_done, output logic result_fail);
        realtime deadline;

        engine_drives  = 1'b1;
        trim_en        = 1'b1;
        rst_n          = 1'b0;
        start          = 1'b0;
        tone_frequency = TONE_FREQUENCY;
        tone_amplitude = amplitude;
        in_offset      = 0.0;
        filter.restart(seed);
        repeat (4) @(posedge clk);
        rst_n = 1'b1;

        // the filter leaves rest before the start pulse
        #(4.0 * TONE_PERIOD);
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        @(negedge clk);
        start = 1'b0;

        deadline = $realtime + 20.0e6;
        while (done !== 1'b1 && fail !== 1'b1 && $realtime < deadline)
            @(posedge clk);
        #1;
        result      = engine_trim;
        result_done = done;
        result_fail = fail;
    endtask

    task automatic clear_faults();
        invert_out    = 1'b0;
        glitch_in     = 1'b0;
        glitch_out    = 1'b0;
        glitch_clocks = 0;
        glitch_shape  = SHAPE_RETURN;
    endtask

endmodule
