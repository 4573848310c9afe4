`timescale 1ns/1ps

module tb_reset;

    localparam real CLK_PERIOD = 390.244;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start, in_sign, out_sign;
    logic [5:0] trim;
    logic       done, fail;

    initial forever #(CLK_PERIOD / 2.0) clk = ~clk;

    felbiquad_trim dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .in_sign  (in_sign),
        .out_sign (out_sign),
        .trim     (trim),
        .done     (done),
        .fail     (fail)
    );

    // unknown output bits on every clock edge after reset is first asserted
    int  unknown_outputs = 0;
    int  edges = 0;
    bit  watching = 1'b0;

    always @(clk) begin
        if (watching) begin
            edges++;
            // Icarus 13 returns 1 for $isunknown of any concatenation
            if (^{trim, done, fail} === 1'bx)
                unknown_outputs++;
        end
    end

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

    integer seed = 12345;

    task automatic random_inputs(input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            start    = 1'($random(seed));
            in_sign  = 1'($random(seed));
            out_sign = 1'($random(seed));
        end
    endtask

    // clean comparator signals, a quarter period behind at code 32.3
    bit  clean = 1'b0;
    real lag;
    initial begin
        wait (clean);
        forever begin
            lag = 25000.0 + (32.3 - real'(trim)) * 180.0;
            in_sign = 1'b1;
            out_sign <= #(lag) 1'b1;
            #50000.0 in_sign = 1'b0;
            out_sign <= #(lag) 1'b0;
            #50000.0;
        end
    end

    realtime deadline;

    initial begin
        start    = 1'bx;
        in_sign  = 1'bx;
        out_sign = 1'bx;
        #1 rst_n = 1'b0;
        watching = 1'b1;

        // reset with unknown, then toggling inputs
        repeat (16) @(negedge clk);
        random_inputs(16);
        check("reset_values", trim === 6'd32 && done === 1'b0 && fail === 1'b0,
              $sformatf("trim=%b done=%b fail=%b", trim, done, fail));

        @(negedge clk);
        start = 1'b0;
        in_sign = 1'bx;
        out_sign = 1'bx;
        rst_n = 1'b1;

        // idle with unknown comparators, then an unknown start
        repeat (200) @(negedge clk);
        start = 1'bx;
        repeat (50) @(negedge clk);
        start = 1'b0;

        // a trim on garbage
        random_inputs(300);
        start = 1'b0;

        // a whole trim on clean signals
        @(negedge clk);
        clean = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        deadline = $realtime + 10.0e6;
        while (done !== 1'b1 && fail !== 1'b1 && $realtime < deadline)
            @(negedge clk);
        check("trim_done", done === 1'b1 && fail === 1'b0 && trim === 6'd32,
              $sformatf("done=%b fail=%b trim=%0d", done, fail, trim));

        // reset clears the status
        repeat (20) @(negedge clk);
        rst_n = 1'b0;
        #1;
        check("reset_clears_status", trim === 6'd32 && done === 1'b0 && fail === 1'b0,
              $sformatf("trim=%b done=%b fail=%b", trim, done, fail));
        repeat (10) @(negedge clk);
        rst_n = 1'b1;
        repeat (10) @(negedge clk);

        check("no_unknown_outputs", unknown_outputs == 0,
              $sformatf("over %0d clock edges", edges));
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(1, "reset test failed");
        $finish;
    end

endmodule
