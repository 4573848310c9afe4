`timescale 1ns/1ps

// d_cosim maps the first node of each ngspice vector to the top bit, so the
// deck lists [in_sign out_sign] and [trim5 .. trim0 done fail].
module felbiquad_trim_cosim (
    input  logic [1:0] signs,
    output logic [7:0] status
);

    // The tester clock is made here rather than in ngspice, because clock
    // edges from the deck would each set an analog breakpoint.
    localparam real CLK_HALF = 195.122;

    logic clk;

    initial begin
        clk = 1'b0;
        forever #(CLK_HALF) clk = ~clk;
    end

    // reset for four clocks, then one start pulse
    logic rst_n, start;

    initial begin
        rst_n = 1'b0;
        start = 1'b0;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b0;
    end

    logic [5:0] trim;
    logic       done, fail;

    felbiquad_trim #(.SETTLE(2), .MEASURE(2), .BLANK(8)) engine (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .in_sign  (signs[1]),
        .out_sign (signs[0]),
        .trim     (trim),
        .done     (done),
        .fail     (fail)
    );

    // the deck sets an analog breakpoint 0.5 ns after every strobe, so each
    // change of the trim bits falls inside an analog step's delay window and
    // d_cosim never has to cut a step that the co-simulation has already run
    localparam real STROBE = 20000.0;

    initial forever begin
        status = {trim, done, fail};
        #(STROBE);
    end

endmodule
