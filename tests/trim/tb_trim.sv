`timescale 1ns/1ps

module tb_trim;

    // tester clock 2.5625 MHz, tone period exactly 256.25 clocks
    localparam real CLK_PERIOD  = 390.244;
    localparam real TONE_PERIOD = 256.25 * CLK_PERIOD;
    localparam real TONE_RISE   = 50000.012;
    localparam real TONE_FALL   = TONE_PERIOD - TONE_RISE;
    localparam real PI          = 3.14159265358979;

    // input sine of 0.5 V amplitude at 10 kHz crossing 5 mV
    localparam real OFFSET_5MV = $asin(0.005 / 0.5) / (2.0 * PI * 1.0e4) * 1.0e9;

    localparam int MODE_BUTTERWORTH = 0;
    localparam int MODE_LINEAR      = 1;
    localparam int MODE_STEP        = 2;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic tone = 1'b0;

    initial forever #(CLK_PERIOD / 2.0) clk = ~clk;

    // The tone edges sit 1/16 count after a clock edge, so the eight edge
    // phases of a four-period measurement never fall on a count boundary.
    initial begin
        #(CLK_PERIOD * (40.0 + 0.5 + 1.0 / 16.0));
        forever begin
            tone = 1'b1;
            #(TONE_RISE);
            tone = 1'b0;
            #(TONE_FALL);
        end
    end

    // filter stand-in settings
    int  mode;
    real fc0;
    real linear_counts, linear_slope;
    int  linear_code;
    real step_low, step_high;
    int  step_code;
    real offset_ns;
    bit  invert_out, swap_comparators, stuck_out, stuck_level, stuck_in;

    // chatter after every crossing of the production signs
    localparam int SHAPE_RETURN = 0;
    localparam int SHAPE_BOUNCE = 1;

    bit glitch_in, glitch_out;
    int glitch_clocks, glitch_shape;

    function automatic real lag_ns(input logic [5:0] code);
        real x, fc, phase;
        case (mode)
            MODE_LINEAR:
                lag_ns = (linear_counts - linear_slope * (real'(code) - real'(linear_code)))
                         * CLK_PERIOD;
            MODE_STEP:
                lag_ns = ((int'(code) <= step_code) ? step_low : step_high) * CLK_PERIOD;
            default: begin
                fc    = fc0 * (1.0 + 0.008 * (real'(code) - 32.0));
                x     = 1.0e4 / fc;
                phase = $atan2($sqrt(2.0) * x, 1.0 - x * x);
                lag_ns = phase / (2.0 * PI) * TONE_PERIOD;
            end
        endcase
    endfunction

    // production setting and transistor bench setting
    logic       start_prod = 1'b0, start_bench = 1'b0;
    logic [5:0] trim_prod, trim_bench;
    logic       done_prod, fail_prod, done_bench, fail_bench;
    logic       filtered_prod = 1'b0, filtered_bench = 1'b0;

    always @(posedge tone) filtered_prod  <= #(lag_ns(trim_prod)  + offset_ns) 1'b1;
    always @(negedge tone) filtered_prod  <= #(lag_ns(trim_prod)  - offset_ns) 1'b0;
    always @(posedge tone) filtered_bench <= #(lag_ns(trim_bench) + offset_ns) 1'b1;
    always @(negedge tone) filtered_bench <= #(lag_ns(trim_bench) - offset_ns) 1'b0;

    function automatic logic output_comparator(input logic filtered);
        if (stuck_out)
            return stuck_level;
        return invert_out ? ~filtered : filtered;
    endfunction

    logic tone_seen;
    assign tone_seen = stuck_in ? 1'b0 : tone;

    logic in_prod, out_prod, in_bench, out_bench;
    assign in_prod   = swap_comparators ? output_comparator(filtered_prod) : tone_seen;
    assign out_prod  = swap_comparators ? tone_seen : output_comparator(filtered_prod);
    assign in_bench  = swap_comparators ? output_comparator(filtered_bench) : tone_seen;
    assign out_bench = swap_comparators ? tone_seen : output_comparator(filtered_bench);

    // A return drops back to the old level for glitch_clocks after one clock
    // at the new level. A bounce does that twice with one clock between. The
    // chatter is placed in whole clocks after the clean crossing, so the
    // sampled pattern is the same at every clock phase.
    logic in_chatter = 1'b0, out_chatter = 1'b0;

    real dip_ns, back_ns;
    assign dip_ns  = CLK_PERIOD;
    assign back_ns = (1.0 + real'(glitch_clocks)) * CLK_PERIOD;

    always @(in_prod) begin
        in_chatter <= in_prod;
        if (glitch_in && glitch_clocks > 0) begin
            in_chatter <= #(dip_ns)  ~in_prod;
            in_chatter <= #(back_ns) in_prod;
            if (glitch_shape == SHAPE_BOUNCE) begin
                in_chatter <= #(back_ns + dip_ns) ~in_prod;
                in_chatter <= #(2.0 * back_ns)    in_prod;
            end
        end
    end

    always @(out_prod) begin
        out_chatter <= out_prod;
        if (glitch_out && glitch_clocks > 0) begin
            out_chatter <= #(dip_ns)  ~out_prod;
            out_chatter <= #(back_ns) out_prod;
            if (glitch_shape == SHAPE_BOUNCE) begin
                out_chatter <= #(back_ns + dip_ns) ~out_prod;
                out_chatter <= #(2.0 * back_ns)    out_prod;
            end
        end
    end

    felbiquad_trim dut_prod (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start_prod),
        .in_sign  (in_chatter),
        .out_sign (out_chatter),
        .trim     (trim_prod),
        .done     (done_prod),
        .fail     (fail_prod)
    );

    felbiquad_trim #(.SETTLE(2), .MEASURE(2)) dut_bench (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start_bench),
        .in_sign  (in_bench),
        .out_sign (out_bench),
        .trim     (trim_bench),
        .done     (done_bench),
        .fail     (fail_bench)
    );

    // per-code sums on request
    bit trace;
    initial trace = $test$plusargs("trace");

    always @(posedge clk) begin
        if (trace && dut_prod.measured)
            $display("  prod  code %0d sum %0d", trim_prod, dut_prod.sum);
        if (trace && dut_bench.measured)
            $display("  bench code %0d sum %0d", trim_bench, dut_bench.sum);
    end

    // known misses, one case name at the start of each line
    string known[$];
    int    passed = 0, failed = 0, missed = 0;

    task automatic load_known();
        string path, line, name;
        int    file;
        if (!$value$plusargs("known=%s", path))
            return;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot read %s", path);
        while ($fgets(line, file) > 0) begin
            if ($sscanf(line, "%s", name) == 1 && name.substr(0, 0) != "#")
                known.push_back(name);
        end
        $fclose(file);
    endtask

    function automatic bit is_known(input string name);
        foreach (known[i])
            if (known[i] == name)
                return 1'b1;
        return 1'b0;
    endfunction

    task automatic standin_defaults();
        mode             = MODE_BUTTERWORTH;
        fc0              = 1.0e4;
        offset_ns        = 0.0;
        invert_out       = 1'b0;
        swap_comparators = 1'b0;
        stuck_out        = 1'b0;
        stuck_level      = 1'b0;
        stuck_in         = 1'b0;
        glitch_in        = 1'b0;
        glitch_out       = 1'b0;
        glitch_clocks    = 0;
        glitch_shape     = SHAPE_RETURN;
    endtask

    // cutoff fc0 that puts -90 degrees at a fractional code
    function automatic real fc0_for(input real code);
        return 1.0e4 / (1.0 + 0.008 * (code - 32.0));
    endfunction

    function automatic string result_text(input logic d, input logic f, input logic [5:0] code);
        if (d === 1'b1 && f === 1'b0)
            return $sformatf("done %0d", code);
        if (f === 1'b1 && d === 1'b0)
            return "fail";
        return $sformatf("done=%b fail=%b trim=%b", d, f, code);
    endfunction

    // one- and two-clock chatter of both shapes on each sign and on both
    task automatic run_glitch_cases(input real code, input int expect_code);
        string signs, shape;
        for (int side = 0; side < 3; side++) begin
            for (int form = SHAPE_RETURN; form <= SHAPE_BOUNCE; form++) begin
                for (int clocks = 1; clocks <= 2; clocks++) begin
                    signs = (side == 0) ? "out" : (side == 1) ? "in" : "both";
                    shape = (form == SHAPE_RETURN) ? "return" : "bounce";
                    fc0           = fc0_for(code);
                    glitch_out    = (side != 1);
                    glitch_in     = (side != 0);
                    glitch_clocks = clocks;
                    glitch_shape  = form;
                    run_case($sformatf("glitch_%s_%s%0d_code%0d", signs, shape, clocks,
                                       expect_code), 0, 1, expect_code);
                end
            end
        end
    endtask

    task automatic run_case(input string name, input bit bench, input bit expect_done,
                            input int expect_code);
        logic [5:0] code;
        logic       d, f;
        string      want, got;
        realtime    deadline;
        bit         ok;

        @(negedge clk);
        if (bench) start_bench = 1'b1; else start_prod = 1'b1;
        @(negedge clk);
        @(negedge clk);
        start_bench = 1'b0;
        start_prod  = 1'b0;

        deadline = $realtime + 40.0e6;
        do begin
            @(posedge clk);
            d = bench ? done_bench : done_prod;
            f = bench ? fail_bench : fail_prod;
        end while (d !== 1'b1 && f !== 1'b1 && $realtime < deadline);
        #1;
        code = bench ? trim_bench : trim_prod;
        d    = bench ? done_bench : done_prod;
        f    = bench ? fail_bench : fail_prod;
        got  = result_text(d, f, code);
        if (expect_done)
            want = $sformatf("done %0d", expect_code);
        else
            want = "fail";
        ok   = (got == want);

        // status must hold for a few tone periods
        repeat (3 * 256) @(posedge clk);
        #1;
        if (result_text(bench ? done_bench : done_prod, bench ? fail_bench : fail_prod,
                        bench ? trim_bench : trim_prod) != got) begin
            ok  = 1'b0;
            got = {got, " (not held)"};
        end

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
        standin_defaults();
    endtask

    initial begin
        load_known();
        standin_defaults();
        linear_counts = 0.0;
        linear_slope  = 0.0;
        linear_code   = 0;
        step_low      = 0.0;
        step_high     = 0.0;
        step_code     = 0;

        repeat (5) @(posedge clk);
        rst_n = 1'b1;
        repeat (5) @(posedge clk);

        // phase exactly -90 degrees at a code
        fc0 = fc0_for(45.0);
        run_case("phase90_code45", 0, 1, 45);

        // fractional delays, each order of nearer
        fc0 = fc0_for(20.25);
        run_case("straddle_lower_nearer", 0, 1, 20);
        fc0 = fc0_for(20.75);
        run_case("straddle_higher_nearer", 0, 1, 21);

        // sums 514 and 511 around 512.5
        mode          = MODE_LINEAR;
        linear_counts = 64.25;
        linear_slope  = 0.375;
        linear_code   = 40;
        run_case("tie_keeps_lower", 0, 1, 40);

        // comparator offsets on the output
        fc0       = fc0_for(20.25);
        offset_ns = OFFSET_5MV;
        run_case("offset_plus_5mv", 0, 1, 20);
        fc0       = fc0_for(20.25);
        offset_ns = -OFFSET_5MV;
        run_case("offset_minus_5mv", 0, 1, 20);
        fc0       = fc0_for(20.75);
        offset_ns = OFFSET_5MV;
        run_case("offset_plus_5mv_higher", 0, 1, 21);
        fc0       = fc0_for(20.75);
        offset_ns = -OFFSET_5MV;
        run_case("offset_minus_5mv_higher", 0, 1, 21);

        // garbled comparators
        fc0        = fc0_for(32.0);
        invert_out = 1'b1;
        run_case("inverted_output", 0, 0, 0);
        fc0              = fc0_for(32.0);
        swap_comparators = 1'b1;
        run_case("swapped_comparators", 0, 0, 0);
        stuck_out = 1'b1;
        run_case("output_stuck_low", 0, 0, 0);
        stuck_out   = 1'b1;
        stuck_level = 1'b1;
        run_case("output_stuck_high", 0, 0, 0);
        stuck_in = 1'b1;
        run_case("input_stuck", 0, 0, 0);

        // cutoff 10% beyond each end of the range
        fc0 = 0.9e4 / (1.0 + 0.008 * 31.0);
        run_case("beyond_top_code", 0, 0, 0);
        fc0 = 1.1e4 / (1.0 - 0.008 * 32.0);
        run_case("beyond_bottom_code", 0, 0, 0);

        // in-range answers near both ends and the middle
        fc0 = fc0_for(1.2);
        run_case("answer_code1", 0, 1, 1);
        fc0 = fc0_for(32.15);
        run_case("answer_code32", 0, 1, 32);
        fc0 = fc0_for(61.8);
        run_case("answer_code62", 0, 1, 62);

        // end codes reading either side of the target
        fc0 = fc0_for(0.2);
        run_case("end_code0_above", 0, 1, 0);
        fc0 = fc0_for(-0.25);
        run_case("end_code0_below", 0, 1, 0);
        fc0 = fc0_for(62.8);
        run_case("end_code63_below", 0, 1, 63);
        fc0 = fc0_for(63.25);
        run_case("end_code63_above", 0, 1, 63);

        // end codes 1.5 and 2.5 counts beyond the target, against the tolerance of 2
        mode          = MODE_LINEAR;
        linear_counts = 63.875;
        linear_slope  = 0.375;
        linear_code   = 0;
        run_case("end_code0_reads_511", 0, 1, 0);
        mode          = MODE_LINEAR;
        linear_counts = 63.75;
        linear_slope  = 0.375;
        linear_code   = 0;
        run_case("end_code0_reads_510", 0, 0, 0);
        mode          = MODE_LINEAR;
        linear_counts = 64.25;
        linear_slope  = 0.375;
        linear_code   = 63;
        run_case("end_code63_reads_514", 0, 1, 63);
        mode          = MODE_LINEAR;
        linear_counts = 64.375;
        linear_slope  = 0.375;
        linear_code   = 63;
        run_case("end_code63_reads_515", 0, 0, 0);

        // straddling pair against the window of 256.25 counts
        mode      = MODE_STEP;
        step_code = 40;
        step_low  = 95.0;
        step_high = 33.0;
        run_case("window_inside", 0, 1, 40);
        mode      = MODE_STEP;
        step_code = 40;
        step_low  = 100.0;
        step_high = 28.0;
        run_case("window_outside", 0, 0, 0);

        // two measured periods, as in the transistor testbench
        fc0 = fc0_for(45.0);
        run_case("bench_phase90_code45", 1, 1, 45);
        fc0 = fc0_for(20.2);
        run_case("bench_straddle_lower_nearer", 1, 1, 20);
        fc0 = fc0_for(20.8);
        run_case("bench_straddle_higher_nearer", 1, 1, 21);
        fc0        = fc0_for(32.0);
        invert_out = 1'b1;
        run_case("bench_inverted_output", 1, 0, 0);
        fc0 = 0.9e4 / (1.0 + 0.008 * 31.0);
        run_case("bench_beyond_top_code", 1, 0, 0);
        fc0 = fc0_for(63.25);
        run_case("bench_end_code63_above", 1, 1, 63);

        // chatter at every crossing, against the clean answers 20 and 45
        run_glitch_cases(20.25, 20);
        run_glitch_cases(45.0, 45);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > missed)
            $fatal(1, "%0d unlisted failures", failed - missed);
        $finish;
    end

endmodule
