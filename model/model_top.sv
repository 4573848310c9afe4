`timescale 1ns/1ps

module model_top;
    import felbiquad_model_pkg::*;

    model_bench bench ();

    function automatic string plusarg(string name);
        string text;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "model_top: +%s= is required", name);
        return text;
    endfunction

    function automatic int whole_plusarg(string name, int low, int high);
        string text = plusarg(name);
        int    number;
        if (!is_whole(text))
            $fatal(1, "model_top: +%s=%s is not a whole number", name, text);
        number = text.atoi();
        if (number < low || number > high)
            $fatal(1, "model_top: +%s=%0d is outside %0d to %0d", name, number, low, high);
        return number;
    endfunction

    function automatic real real_plusarg(string name);
        string text = plusarg(name);
        if (!is_number(text))
            $fatal(1, "model_top: +%s=%s is not a number", name, text);
        return text.atoreal();
    endfunction

    task automatic print_cutoff(string name, int at_code);
        real cutoff;
        bench.cutoff_hz(at_code, cutoff);
        if (cutoff < 0.0)
            $fatal(1, "model_top: no -3 dB point near %.0f Hz at code %0d",
                   bench.natural_hz(at_code), at_code);
        $display("%s = %.3f", name, cutoff);
    endtask

    // -3 dB over -90 degree point, 1 at Butterworth and rising with Q
    task automatic print_shape(int at_code);
        real cutoff, quadrature, peaking;
        bench.cutoff_hz(at_code, cutoff);
        bench.quadrature_hz(at_code, quadrature);
        if (cutoff < 0.0 || quadrature < 0.0)
            $fatal(1, "model_top: no -3 dB or no -90 degree point near %.0f Hz at code %0d",
                   bench.natural_hz(at_code), at_code);
        bench.peaking_db(at_code, quadrature, peaking);
        $display("code = %0d", at_code);
        $display("cutoff_hz = %.3f", cutoff);
        $display("quadrature_hz = %.3f", quadrature);
        $display("q_ratio = %.5f", cutoff / quadrature);
        $display("peaking_db = %.4f", peaking);
    endtask

    task automatic print_thd(string name, real vpp, bit detail);
        real thd, hd2, hd3, node1_ripple, out_ripple;
        bench.thd_run(vpp, thd, hd2, hd3, node1_ripple, out_ripple);
        $display("%s = %.3f", name, thd);
        if (detail) begin
            $display("hd2_dbc = %.3f", hd2);
            $display("hd3_dbc = %.3f", hd3);
            $display("cm1_ripple_mv = %.4f", 1.0e3 * node1_ripple);
            $display("cm2_ripple_mv = %.4f", 1.0e3 * out_ripple);
        end
    endtask

    initial begin
        string      mode, error;
        int         seed;
        real        vpp;
        logic [5:0] result;
        logic       result_done, result_fail;

        error = bench.load(plusarg("params"));
        if (error != "")
            $fatal(1, "model_top: %s", error);
        if ($test$plusargs("step_ns="))
            bench.filter.step_ns = real_plusarg("step_ns");
        if (!(bench.filter.step_ns > 0.0 && bench.filter.step_ns <= 1000.0))
            $fatal(1, "model_top: step of %g ns", bench.filter.step_ns);

        // one step from time 0 before the first run
        #(bench.filter.step_ns + 1.0);

        mode = plusarg("mode");
        case (mode)
            "cutoff": print_cutoff("cutoff_hz", whole_plusarg("code", 0, CODES - 1));

            "shape": print_shape(whole_plusarg("code", 0, CODES - 1));

            "thd": begin
                vpp = real_plusarg("amp");
                if (!(vpp > 0.0 && vpp <= 3.0))
                    $fatal(1, "model_top: +amp=%g Vpp is outside the input range", vpp);
                $display("code = %0d", bench.filter.p.code);
                print_thd("thd_dbc", vpp, 1'b1);
                if (bench.filter.p.has_thd_transistor)
                    $display("thd_transistor_dbc = %.3f", bench.filter.p.thd_transistor_dbc);
            end

            "codes":
                for (int number = 0; number < CODES; number++) begin
                    print_cutoff($sformatf("code_%0d_cutoff_hz", number), number);
                    $display("code_%0d_vtune_v = %.5f", number, bench.filter.p.vtune[number]);
                end

            "sweep": begin
                $display("code = %0d", bench.filter.p.code);
                for (int tenths = 1; tenths <= 14; tenths++)
                    print_thd($sformatf("thd_%0dp%0d_dbc", tenths / 10, tenths % 10),
                              real'(tenths) / 10.0, 1'b0);
            end

            "trim": begin
                seed = whole_plusarg("seed", 0, 1 << 30);
                bench.run_trim(seed, bench.TRIM_AMPLITUDE, result, result_done, result_fail);
                $display("seed = %0d", seed);
                $display("trim_code = %0d", result);
                $display("done = %0d", result_done);
                $display("fail = %0d", result_fail);
                print_cutoff("cutoff_hz", int'(result));
            end

            default: $fatal(1, "model_top: unknown +mode=%s", mode);
        endcase
        $finish;
    end

endmodule
