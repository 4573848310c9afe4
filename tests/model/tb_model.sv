`timescale 1ns/1ps

module tb_model;
    import felbiquad_model_pkg::*;
    import model_measure_pkg::*;

    model_bench bench ();

    int passed = 0, failed = 0;

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s %s", name, detail);
        end else begin
            failed++;
            $display("FAIL %s %s", name, detail);
        end
    endtask

    function automatic real relative(real value, real reference);
        return (value - reference) / reference;
    endfunction

    function automatic real magnitude(real value);
        return (value < 0.0) ? -value : value;
    endfunction

    function automatic string path_plusarg(string name);
        string text;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "tb_model: +%s= is required", name);
        return text;
    endfunction

    // parameter file variants

    string linear_lines[$];

    task automatic read_lines(input string path, output string lines[$]);
        string line;
        int    file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "tb_model: cannot read %s", path);
        lines.delete();
        while ($fgets(line, file) > 0)
            lines.push_back(line);
        $fclose(file);
    endtask

    // the linear file with the line for name replaced (empty drops it) and a line added
    function automatic string write_variant(string directory, string variant, string name,
                                            string replacement, string added);
        string words[$], path;
        int    file;
        path = {directory, "/", variant, ".txt"};
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "tb_model: cannot write %s", path);
        foreach (linear_lines[index]) begin
            split_words(linear_lines[index], words);
            if (name != "" && words.size() > 0 && words[0] == name) begin
                if (replacement != "")
                    $fwrite(file, "%s\n", replacement);
            end else begin
                $fwrite(file, "%s", linear_lines[index]);
            end
        end
        if (added != "")
            $fwrite(file, "%s\n", added);
        $fclose(file);
        return path;
    endfunction

    function automatic bit contains(string text, string part);
        if (part.len() > text.len())
            return 1'b0;
        for (int position = 0; position + part.len() <= text.len(); position++)
            if (text.substr(position, position + part.len() - 1) == part)
                return 1'b1;
        return 1'b0;
    endfunction

    task automatic expect_error(input string variant, input string path, input string part);
        felbiquad_parameters parameters = new();
        string               error = parameters.read(path);
        check({"params_", variant}, error != "" && contains(error, part),
              (error == "") ? "read without error" : error);
    endtask

    task automatic parameter_tests(input string linear_path, input string directory);
        felbiquad_parameters parameters = new();
        string               error, path;
        int                  file;

        error = parameters.read(linear_path);
        check("params_linear_reads", error == "" && parameters.code == 36
              && parameters.g1[0] == 2.88e-6 && parameters.g1[63] == 4.73e-6
              && parameters.delay_out_fall == 350e-9, error);

        path  = write_variant(directory, "comments", "g3", "g3   0   # none", "\n   # end\n");
        error = parameters.read(path);
        check("params_comments_and_blanks", error == "" && parameters.g3 == 0.0, error);

        file = $fopen({directory, "/empty.txt"}, "w");
        $fclose(file);
        expect_error("missing_file", {directory, "/absent.txt"}, "cannot open");
        expect_error("empty_file", {directory, "/empty.txt"}, "no value for code");
        expect_error("missing_name", write_variant(directory, "missing_name", "g3", "", ""),
                     "no value for g3");
        expect_error("missing_code_entry",
                     write_variant(directory, "missing_code_entry", "g1_17", "", ""),
                     "no value for g1_17");
        expect_error("unparsed_value",
                     write_variant(directory, "unparsed_value", "k2", "k2 0.0.1", ""),
                     "expected `name value`");
        expect_error("extra_word", write_variant(directory, "extra_word", "go", "go 0 S", ""),
                     "expected `name value`");
        expect_error("name_alone", write_variant(directory, "name_alone", "go", "go", ""),
                     "expected `name value`");
        expect_error("unknown_name", write_variant(directory, "unknown_name", "", "", "g4 1e-6"),
                     "unknown name g4");
        expect_error("duplicate_name",
                     write_variant(directory, "duplicate_name", "", "", "c1_diff 90e-12"),
                     "given twice");
        expect_error("code_beyond_range",
                     write_variant(directory, "code_beyond_range", "code", "code 64", ""),
                     "outside 0 to 63");
        expect_error("code_fraction",
                     write_variant(directory, "code_fraction", "code", "code 3.5", ""),
                     "whole number");
        expect_error("negative_capacitance",
                     write_variant(directory, "negative_capacitance", "c2_diff",
                                   "c2_diff -45e-12", ""), "c2_diff must be positive");
        expect_error("zero_g1", write_variant(directory, "zero_g1", "g1_5", "g1_5 0", ""),
                     "g1_5 must be positive");
    endtask

    // synthetic records

    task automatic feed(input tone_correlator record, input real step, input real amplitudes[4],
                        input real phases_deg[4], input real offset);
        real t = record.start_s - 3.3 * step, v_last, v, omega;
        omega = 2.0 * PI * record.frequency;
        v_last = 0.0;
        while (!record.complete()) begin
            v = offset;
            for (int k = 1; k < 4; k++)
                v += amplitudes[k] * $sin(real'(k) * omega * (t - record.start_s)
                                          + phases_deg[k] * PI / 180.0);
            if (t > record.start_s - 3.3 * step)
                record.add(t - step, v_last, t, v);
            v_last = v;
            t += step;
        end
    endtask

    task automatic measurement_tests();
        tone_correlator record;
        real            amplitudes[4], phases[4], thd_expected;

        // fundamental 0.5 V at 20 degrees, hd2 -46 dBc at 30, hd3 -52 dBc at -120
        amplitudes = '{0.0, 0.5, 0.5 * 10.0 ** (-46.0 / 20.0), 0.5 * 10.0 ** (-52.0 / 20.0)};
        phases     = '{0.0, 20.0, 30.0, -120.0};
        record     = new(1.0e3, 1.234567e-3, 2, 9);
        feed(record, 37.0e-9, amplitudes, phases, 0.02);
        thd_expected = 10.0 * $log10(10.0 ** (-4.6) + 10.0 ** (-5.2));
        check("thd_fundamental", magnitude(relative(record.amplitude(1), 0.5)) < 1.0e-5,
              $sformatf("amplitude %.7f V against 0.5", record.amplitude(1)));
        check("thd_mean", magnitude(record.mean() - 0.02) < 1.0e-7,
              $sformatf("mean %.8f V against 0.02", record.mean()));
        check("thd_hd2", magnitude(record.hd_dbc(2) + 46.0) < 0.01,
              $sformatf("%.4f dBc against -46", record.hd_dbc(2)));
        check("thd_hd3", magnitude(record.hd_dbc(3) + 52.0) < 0.01,
              $sformatf("%.4f dBc against -52", record.hd_dbc(3)));
        check("thd_sum", magnitude(record.thd_dbc(9) - thd_expected) < 0.01,
              $sformatf("%.4f dBc against %.4f", record.thd_dbc(9), thd_expected));
        check("thd_phases", magnitude(record.phase_deg(1) - 20.0) < 0.01
              && magnitude(record.phase_deg(2) - 30.0) < 0.05
              && magnitude(record.phase_deg(3) + 120.0) < 0.05,
              $sformatf("%.3f, %.3f, %.3f degrees against 20, 30, -120", record.phase_deg(1),
                        record.phase_deg(2), record.phase_deg(3)));

        // a negative hd3 turns its phase by half a turn
        amplitudes[3] = -amplitudes[3];
        record = new(1.0e3, 0.0, 2, 9);
        feed(record, 37.0e-9, amplitudes, phases, 0.0);
        check("thd_hd3_sign", magnitude(fold_deg(record.phase_deg(3) - 60.0)) < 0.05,
              $sformatf("%.3f degrees against 60", record.phase_deg(3)));

        // clean sine floor
        amplitudes = '{0.0, 0.5, 0.0, 0.0};
        record = new(1.0e3, 0.5e-3, 2, 9);
        feed(record, 100.0e-9, amplitudes, phases, 0.0);
        check("thd_floor", record.thd_dbc(9) < -120.0,
              $sformatf("%.1f dBc", record.thd_dbc(9)));
    endtask

    // H(s) = g^2 / (s^2 C1 C2 + s C1 g + g^2)
    function automatic real closed_cutoff_hz(real g, real c1, real c2);
        real a, b, w2;
        a  = c1 * c2 / (g * g);
        b  = c1 / g;
        w2 = (-(b * b - 2.0 * a) + $sqrt((b * b - 2.0 * a) ** 2 + 4.0 * a * a)) / (2.0 * a * a);
        return $sqrt(w2) / (2.0 * PI);
    endfunction

    function automatic real closed_lag_deg(real g, real c1, real c2, real frequency);
        real w = 2.0 * PI * frequency;
        return $atan2(w * c1 * g, g * g - w * w * c1 * c2) * 180.0 / PI;
    endfunction

    task automatic linear_tests(input string path);
        int    ends[2] = '{0, 63};
        real   cutoff, expected, gain, lag, natural;
        string error = bench.load(path);
        check("linear_loads", error == "", error);

        foreach (ends[index]) begin
            bench.cutoff_hz(ends[index], cutoff);
            expected = closed_cutoff_hz(bench.filter.p.g1[ends[index]], bench.filter.p.c1_diff,
                                        bench.filter.p.c2_diff);
            check($sformatf("linear_cutoff_code%0d", ends[index]),
                  magnitude(relative(cutoff, expected)) < 2.0e-4,
                  $sformatf("%.3f Hz against %.3f Hz", cutoff, expected));
        end

        // Butterworth: -90 degrees and sqrt(1/2) at w0
        natural = bench.natural_hz(36);
        bench.dc_gain(36, gain);
        check("linear_dc_gain", magnitude(gain - 1.0) < 1.0e-5, $sformatf("%.7f", gain));
        bench.tone_response(36, natural, bench.SMALL_AMPLITUDE, gain, lag);
        check("linear_lag_at_w0", magnitude(lag - 90.0) < 0.01
              && magnitude(gain - 0.70710678) < 1.0e-4,
              $sformatf("lag %.4f degrees, gain %.6f", lag, gain));
        bench.tone_response(36, 0.5 * natural, bench.SMALL_AMPLITUDE, gain, lag);
        expected = closed_lag_deg(bench.filter.p.g1[36], bench.filter.p.c1_diff,
                                  bench.filter.p.c2_diff, 0.5 * natural);
        check("linear_lag_below_w0", magnitude(lag - expected) < 0.01,
              $sformatf("lag %.4f degrees against %.4f", lag, expected));
    endtask

    // Q = sqrt(c2_diff / c1_diff) on the linear file, so 1/sqrt(2) and 1. At Q = 1 the -3 dB
    // point is sqrt((1 + sqrt(5)) / 2) of the -90 degree point and the peak is 2/sqrt(3).
    task automatic shape_tests(input string directory);
        string names[2]  = '{"butterworth", "q_one"};
        string lines[2]  = '{"c2_diff 45e-12", "c2_diff 90e-12"};
        real   ratios[2] = '{1.0, 1.2720196495};
        real   peaks[2]  = '{0.0, 1.2493873661};
        real   cutoff, quadrature, peaking;
        string error;

        foreach (names[index]) begin
            error = bench.load(write_variant(directory, names[index], "c2_diff", lines[index], ""));
            check({"shape_", names[index], "_loads"}, error == "", error);
            bench.cutoff_hz(36, cutoff);
            bench.quadrature_hz(36, quadrature);
            bench.peaking_db(36, quadrature, peaking);
            check({"shape_", names[index], "_q_ratio"},
                  cutoff > 0.0 && quadrature > 0.0
                  && magnitude(cutoff / quadrature - ratios[index]) < 5.0e-4,
                  $sformatf("%.3f Hz over %.3f Hz, %.5f against %.5f", cutoff, quadrature,
                            cutoff / quadrature, ratios[index]));
            check({"shape_", names[index], "_peaking"}, magnitude(peaking - peaks[index]) < 0.01,
                  $sformatf("%.4f dB against %.4f", peaking, peaks[index]));
        end
    endtask

    function automatic real into_period(real time_ns, real origin_ns, real period_ns);
        return time_ns - origin_ns - period_ns * $floor((time_ns - origin_ns) / period_ns);
    endfunction

    // edges of both slicers on the linear model, every delay different
    task automatic slicer_tests();
        real     period_ns, origin, lag, cross_ns, rise_ns, fall_ns;
        realtime in_rise, in_fall, out_rise, out_fall;
        logic    seen_high;

        bench.engine_drives  = 1'b0;
        bench.code           = 6'd36;
        bench.trim_en        = 1'b1;
        bench.tone_frequency = 1.0e4;
        bench.tone_amplitude = 0.5;
        bench.in_offset      = 0.0;
        bench.filter.restart(0);
        origin    = bench.filter.origin_ns;
        period_ns = 1.0e5;

        // past the settling of the output, then one rising and one falling edge of each
        #(5.0 * period_ns);
        @(posedge bench.in_sign);
        in_rise = $realtime;
        @(negedge bench.in_sign);
        in_fall = $realtime;
        @(posedge bench.out_sign);
        out_rise = $realtime;
        @(negedge bench.out_sign);
        out_fall = $realtime;

        rise_ns = into_period(in_rise, origin, period_ns);
        fall_ns = into_period(in_fall, origin, period_ns) - period_ns / 2.0;
        check("slicer_in_edges", magnitude(rise_ns - 200.0) < 0.5
              && magnitude(fall_ns - 400.0) < 0.5,
              $sformatf("rising %.3f ns, falling %.3f ns after the crossings, against 200, 400",
                        rise_ns, fall_ns));

        lag      = closed_lag_deg(bench.filter.p.g1[36], bench.filter.p.c1_diff,
                                  bench.filter.p.c2_diff, 1.0e4);
        cross_ns = lag / 360.0 * period_ns;
        rise_ns  = into_period(out_rise, origin, period_ns) - cross_ns;
        fall_ns  = into_period(out_fall, origin, period_ns) - cross_ns - period_ns / 2.0;
        check("slicer_out_edges", magnitude(rise_ns - 250.0) < 0.5
              && magnitude(fall_ns - 350.0) < 0.5,
              $sformatf("rising %.3f ns, falling %.3f ns after the crossings, against 250, 350",
                        rise_ns, fall_ns));

        // both held low while trim_en is low
        bench.trim_en = 1'b0;
        seen_high     = 1'b0;
        repeat (2000) begin
            #100;
            seen_high |= bench.in_sign | bench.out_sign;
        end
        check("slicer_off_low", !seen_high, "over two tone periods with trim_en low");
    endtask

    task automatic step_tests(input string path);
        real   coarse, fine, step;
        string error = bench.load(path);
        check("typical_loads", error == "", error);
        step = bench.filter.step_ns;
        bench.cutoff_hz(bench.filter.p.code, coarse);
        bench.filter.step_ns = step / 2.0;
        #(step);
        bench.cutoff_hz(bench.filter.p.code, fine);
        bench.filter.step_ns = step;
        #(step);
        check("step_halving", magnitude(relative(coarse, fine)) < 1.0e-3,
              $sformatf("%.3f Hz at %.0f ns, %.3f Hz at %.0f ns, %.5f%%", coarse, step, fine,
                        step / 2.0, 100.0 * relative(coarse, fine)));
    endtask

    task automatic noise_tests();
        gaussian_noise source = new(64'd7), again = new(64'd7), other = new(64'd8);
        real           sample, sum = 0.0, squares = 0.0;
        bit            same = 1'b1, differs = 1'b0;
        int            count = 200000;
        for (int index = 0; index < count; index++) begin
            sample   = source.sample();
            sum     += sample;
            squares += sample * sample;
            if (index < 100) begin
                same    &= (again.sample() == sample);
                differs |= (other.sample() != sample);
            end
        end
        check("noise_moments", magnitude(sum / count) < 0.01
              && magnitude(squares / count - 1.0) < 0.01,
              $sformatf("mean %.4f, variance %.4f", sum / count, squares / count));
        check("noise_seeds", same && differs, "equal seeds repeat, different seeds differ");
    endtask

    initial begin
        automatic string directory = path_plusarg("scratch");
        automatic string linear    = path_plusarg("linear");
        automatic string typical   = path_plusarg("typical");

        read_lines(linear, linear_lines);
        parameter_tests(linear, directory);
        measurement_tests();
        noise_tests();

        #(bench.filter.step_ns + 1.0);
        linear_tests(linear);
        slicer_tests();
        shape_tests(directory);
        step_tests(typical);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1, "%0d model tests failed", failed);
        $finish;
    end

endmodule
