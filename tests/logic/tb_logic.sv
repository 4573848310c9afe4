`timescale 1ns/1ps

module tb_logic;
    import felbiquad_model_pkg::*;

    model_bench bench ();

    // per-code sums on request
    bit trace;
    initial trace = $test$plusargs("trace");

    always @(posedge bench.clk)
        if (trace && bench.engine.measured)
            $display("  code %0d sum %0d", bench.engine_trim, bench.engine.sum);

    // known misses, one case name at the start of each line
    string known[$];
    int    passed = 0, failed = 0, missed = 0;

    task automatic load_known(input string path);
        string line, words[$];
        int    file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "tb_logic: cannot read %s", path);
        while ($fgets(line, file) > 0) begin
            split_words(line, words);
            if (words.size() > 0)
                known.push_back(words[0]);
        end
        $fclose(file);
    endtask

    function automatic bit is_known(input string name);
        foreach (known[index])
            if (known[index] == name)
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic void report(input string name, input bit ok, input string want,
                                   input string got);
        if (ok) begin
            passed++;
            $display("PASS %s expected %s got %s", name, want, got);
        end else if (is_known(name)) begin
            failed++;
            missed++;
            $display("FAIL %s expected %s got %s (known miss)", name, want, got);
        end else begin
            failed++;
            $display("FAIL %s expected %s got %s", name, want, got);
        end
    endfunction

    function automatic void split_paths(input string text, output string paths[$]);
        string path = "";
        paths.delete();
        foreach (text[position]) begin
            if (text[position] == ",") begin
                if (path.len() > 0)
                    paths.push_back(path);
                path = "";
            end else begin
                path = {path, string'(text[position])};
            end
        end
        if (path.len() > 0)
            paths.push_back(path);
    endfunction

    // tests/cases/model_ss_cold.txt gives ss_cold
    function automatic string corner_name(input string path);
        int first = 0, last = path.len() - 1;
        foreach (path[position])
            if (path[position] == "/")
                first = position + 1;
        if (path.len() - first > 4 && path.substr(path.len() - 4, path.len() - 1) == ".txt")
            last = path.len() - 5;
        if (last - first > 6 && path.substr(first, first + 5) == "model_")
            first += 6;
        return path.substr(first, last);
    endfunction

    function automatic string result_text(input logic d, input logic f, input logic [5:0] code);
        if (d === 1'b1 && f === 1'b0)
            return $sformatf("done %0d", code);
        if (f === 1'b1 && d === 1'b0)
            return "fail";
        return $sformatf("done=%b fail=%b trim=%b", d, f, code);
    endfunction

    // Lag at the trim tone and 1.0 Vpp as the engine sees it: the filter's own
    // lag plus the two slicers' mean delay difference, both edges averaged.
    task automatic seen_lag_deg(input int at_code, output real lag);
        real gain, skew_s;
        bench.tone_response(at_code, bench.TONE_FREQUENCY, bench.TRIM_AMPLITUDE, gain, lag);
        skew_s = (bench.filter.p.delay_out_rise + bench.filter.p.delay_out_fall
                  - bench.filter.p.delay_in_rise - bench.filter.p.delay_in_fall) / 2.0;
        lag += 360.0 * bench.TONE_FREQUENCY * skew_s;
    endtask

    // code nearest 90 degrees, the lower on a tie, bisected on a lag that falls with code
    task automatic reference_code(output int nearest, output real low_lag, output real high_lag);
        int  low = 0, high = CODES - 1, middle;
        real lag;
        seen_lag_deg(low, low_lag);
        seen_lag_deg(high, high_lag);
        if (low_lag <= 90.0) begin
            nearest = low;
            return;
        end
        if (high_lag > 90.0) begin
            nearest = high;
            return;
        end
        while (high - low > 1) begin
            middle = (low + high) / 2;
            seen_lag_deg(middle, lag);
            if (lag > 90.0) begin
                low     = middle;
                low_lag = lag;
            end else begin
                high     = middle;
                high_lag = lag;
            end
        end
        nearest = (low_lag - 90.0 <= 90.0 - high_lag) ? low : high;
    endtask

    function automatic void scale_gm(input real factor);
        for (int index = 0; index < CODES; index++)
            bench.filter.p.g1[index] *= factor;
    endfunction

    // Scale every cell's gm until the end code lags want_deg as the engine sees it. The lag depends
    // on the code only through gm, so the slope from the end code to its neighbour sets each step.
    task automatic place_end(input int end_code, input real want_deg, output real lag,
                             output real inner_lag);
        int  inner = (end_code == 0) ? 1 : end_code - 1;
        real slope;
        for (int step = 0; step < 4; step++) begin
            seen_lag_deg(end_code, lag);
            seen_lag_deg(inner, inner_lag);
            slope = (lag - inner_lag)
                    / $ln(bench.filter.p.g1[end_code] / bench.filter.p.g1[inner]);
            scale_gm($exp((want_deg - lag) / slope));
        end
        seen_lag_deg(end_code, lag);
        seen_lag_deg(inner, inner_lag);
    endtask

    task automatic run_case(input string name, input int seed, input real amplitude,
                            input bit expect_done, input int expect_code, output int code);
        logic [5:0] result;
        logic       result_done, result_fail;
        string      want, got;
        bit         ok;

        bench.run_trim(seed, amplitude, result, result_done, result_fail);
        code = int'(result);
        got  = result_text(result_done, result_fail, result);
        if (expect_done) begin
            want = $sformatf("done %0d to %0d", (expect_code > 0) ? expect_code - 1 : 0,
                             (expect_code < CODES - 1) ? expect_code + 1 : CODES - 1);
            ok   = result_done === 1'b1 && result_fail === 1'b0
                   && code >= expect_code - 1 && code <= expect_code + 1;
        end else begin
            want = "fail";
            ok   = result_done === 1'b0 && result_fail === 1'b1;
        end

        // status must hold for a few tone periods
        repeat (3 * 256) @(posedge bench.clk);
        #1;
        if (result_text(bench.done, bench.fail, bench.engine_trim) != got) begin
            ok  = 1'b0;
            got = {got, " (not held)"};
        end

        report(name, ok, want, got);
        bench.clear_faults();
    endtask

    // end code, its lag, whether the engine must answer it
    localparam int  END_CASES = 6;
    localparam int  end_codes[END_CASES] = '{0, 0, 0, 63, 63, 63};
    localparam real end_lags[END_CASES]  = '{90.2, 89.8, 89.2, 89.8, 90.1, 90.8};
    localparam bit  end_done[END_CASES]  = '{1'b1, 1'b1, 1'b0, 1'b1, 1'b1, 1'b0};
    string end_names[END_CASES] = '{"end_code0_in_range", "end_code0_in_tolerance",
                                    "end_code0_beyond", "end_code63_in_range",
                                    "end_code63_in_tolerance", "end_code63_beyond"};

    task automatic run_corner(input string path, input int number);
        string corner, error, signs, shape;
        int    reference, clean, code, seed;
        real   low_lag, high_lag, end_lag, inner_lag;

        corner = corner_name(path);
        error  = bench.load(path);
        if (error != "")
            $fatal(1, "tb_logic: %s", error);

        reference_code(reference, low_lag, high_lag);
        $display("corner %s: nearest code to 90 degrees %0d, straddled by %.3f and %.3f degrees",
                 corner, reference, low_lag, high_lag);

        // clean trim with the cells' noise on
        seed = number + 1;
        run_case({corner, "_clean"}, seed, bench.TRIM_AMPLITUDE, 1'b1, reference, clean);
        if (!(bench.done === 1'b1 && bench.fail === 1'b0))
            clean = reference;

        // garbled signs
        run_case({corner, "_no_tone"}, seed, 0.0, 1'b0, 0, code);
        bench.invert_out = 1'b1;
        run_case({corner, "_inverted_out"}, seed, bench.TRIM_AMPLITUDE, 1'b0, 0, code);

        // one- and two-clock chatter of both shapes on each sign and on both
        for (int side = 0; side < 3; side++) begin
            for (int form = bench.SHAPE_RETURN; form <= bench.SHAPE_BOUNCE; form++) begin
                for (int clocks = 1; clocks <= 2; clocks++) begin
                    signs = (side == 0) ? "out" : (side == 1) ? "in" : "both";
                    shape = (form == bench.SHAPE_RETURN) ? "return" : "bounce";
                    bench.glitch_out    = (side != 1);
                    bench.glitch_in     = (side != 0);
                    bench.glitch_clocks = clocks;
                    bench.glitch_shape  = form;
                    run_case($sformatf("%s_glitch_%s_%s%0d", corner, signs, shape, clocks), seed,
                             bench.TRIM_AMPLITUDE, 1'b1, clean, code);
                end
            end
        end

        // Every cell's gm scaled so that 90 degrees falls just inside the code range, just outside
        // within the tolerance (2 counts in 512.5, 0.35 degrees), and beyond it. The cases beyond
        // sit 2.5 counts past the tolerance, because the marginal set reads up to two counts above
        // its lag's own count.
        foreach (end_lags[index]) begin
            error = bench.load(path);
            if (error != "")
                $fatal(1, "tb_logic: %s", error);
            place_end(end_codes[index], end_lags[index], end_lag, inner_lag);
            $display("corner %s: gm scaled so that code %0d lags %.3f degrees and code %0d %.3f",
                     corner, end_codes[index], end_lag, (end_codes[index] == 0) ? 1 : 62,
                     inner_lag);
            run_case({corner, "_", end_names[index]}, seed, bench.TRIM_AMPLITUDE,
                     end_done[index], end_codes[index], code);
        end
    endtask

    initial begin
        string list, known_path, paths[$];

        if (!$value$plusargs("known=%s", known_path))
            $fatal(1, "tb_logic: +known=FILE is required");
        if (!$value$plusargs("params=%s", list))
            $fatal(1, "tb_logic: +params=FILE,FILE,... is required");
        load_known(known_path);
        split_paths(list, paths);
        if (paths.size() == 0)
            $fatal(1, "tb_logic: no parameter file");

        #(bench.filter.step_ns + 1.0);
        foreach (paths[index])
            run_corner(paths[index], index);

        $display("%0d passed, %0d failed, %0d of them known misses", passed, failed, missed);
        $display("failures = %0d", failed - missed);
        $finish;
    end

endmodule
