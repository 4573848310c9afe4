module felbiquad_trim #(
    parameter int SETTLE  = 2,
    parameter int MEASURE = 4,
    parameter int BLANK   = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       in_sign,
    input  logic       out_sign,
    output logic [5:0] trim,
    output logic       done,
    output logic       fail
);

    // Sums are compared in sixteenths of a count, because a quarter tone
    // period is 64.0625 counts and the window is half of that.
    localparam int QUARTER_X16 = 1025;
    localparam int TARGET_X16  = 2 * MEASURE * QUARTER_X16;
    localparam int WINDOW_X16  = MEASURE * QUARTER_X16;

    // two tone periods (512.5 counts) rounded up
    localparam int EDGE_LIMIT = 513;

    // The watchdogs time rising edges only, so a rising delay stays under
    // one limit and a falling delay under two.
    localparam int SUM_MAX  = 3 * MEASURE * EDGE_LIMIT;
    localparam int SUM_W    = $clog2(SUM_MAX + 1);
    localparam int SCALED_W = SUM_W + 4;
    localparam int GAP_W    = $clog2(EDGE_LIMIT + 1);
    localparam int SETTLE_W = $clog2(SETTLE + 1);
    localparam int WINDOW_W = $clog2(MEASURE + 1);
    localparam int BLANK_W  = $clog2(BLANK + 1);

    localparam logic [SCALED_W-1:0] TARGET     = SCALED_W'(TARGET_X16);
    localparam logic [SCALED_W-1:0] WINDOW     = SCALED_W'(WINDOW_X16);
    localparam logic [SCALED_W-1:0] TOLERANCE  = SCALED_W'(32);
    localparam logic [GAP_W-1:0]    GAP_LIMIT  = GAP_W'(EDGE_LIMIT);
    localparam logic [SETTLE_W-1:0] SETTLE_END = SETTLE_W'(SETTLE);
    localparam logic [WINDOW_W-1:0] WINDOWS    = WINDOW_W'(MEASURE);
    localparam logic [BLANK_W-1:0]  BLANK_END  = BLANK_W'(BLANK);
    localparam logic [5:0]          MIDDLE     = 6'd32;

    typedef enum logic [1:0] {
        IDLE,
        SETTLING,
        MEASURING,
        EVALUATING
    } state_t;

    state_t state;

    // comparator synchronisers
    logic [1:0] in_pipe, out_pipe;
    logic       start_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            in_pipe    <= '0;
            out_pipe   <= '0;
            start_last <= 1'b0;
        end else begin
            in_pipe    <= {in_pipe[0], in_sign};
            out_pipe   <= {out_pipe[0], out_sign};
            start_last <= start;
        end
    end

    // Each sign takes its edge at the first transition and then ignores
    // itself for BLANK clocks. A filter that waits for the level to hold
    // would stamp a chattering edge late by the length of its chatter.
    logic                in_level, out_level;
    logic [BLANK_W-1:0]  in_blank, out_blank;
    logic                in_change, out_change;
    assign in_change  = (in_pipe[1] != in_level) && (in_blank == '0);
    assign out_change = (out_pipe[1] != out_level) && (out_blank == '0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            in_level  <= 1'b0;
            out_level <= 1'b0;
            in_blank  <= '0;
            out_blank <= '0;
        end else begin
            if (in_change) begin
                in_level <= in_pipe[1];
                in_blank <= BLANK_END;
            end else if (in_blank != '0) begin
                in_blank <= in_blank - 1'b1;
            end

            if (out_change) begin
                out_level <= out_pipe[1];
                out_blank <= BLANK_END;
            end else if (out_blank != '0) begin
                out_blank <= out_blank - 1'b1;
            end
        end
    end

    logic in_rise, in_fall, out_rise, out_fall, start_rise;
    assign in_rise    = in_change  &  in_pipe[1];
    assign in_fall    = in_change  & ~in_pipe[1];
    assign out_rise   = out_change &  out_pipe[1];
    assign out_fall   = out_change & ~out_pipe[1];
    assign start_rise = start & ~start_last;

    // measurement bookkeeping
    logic [SETTLE_W-1:0] settle_count;
    logic [WINDOW_W-1:0] rise_count, fall_count;
    logic                rise_open, fall_open;
    logic [SUM_W-1:0]    sum;
    logic [GAP_W-1:0]    in_gap, out_gap;

    logic window_start, rise_begin, fall_begin, measured, edge_missing;
    assign window_start = (state == SETTLING) && in_rise && (settle_count == SETTLE_END);
    assign rise_begin   = in_rise && !rise_open && (rise_count < WINDOWS)
                          && ((state == MEASURING) || window_start);
    assign fall_begin   = in_fall && !fall_open && (fall_count < rise_count)
                          && (state == MEASURING);
    assign measured     = (state == MEASURING) && (rise_count == WINDOWS)
                          && (fall_count == WINDOWS) && !rise_open && !fall_open;
    assign edge_missing = (in_gap == GAP_LIMIT) || (out_gap == GAP_LIMIT);

    // search registers
    logic [2:0]       bit_index;
    logic             extra;
    logic             need_high;
    logic [5:0]       base;
    logic [SUM_W-1:0] count_low, count_high;

    // decision on the code just measured
    logic [SCALED_W-1:0] sum_x16;
    logic                above;
    logic [5:0]          bit_mask, kept_code;
    logic [6:0]          kept_plus;
    assign sum_x16   = {sum, 4'b0000};
    assign above     = sum_x16 > TARGET;
    assign bit_mask  = 6'd1 << bit_index;
    assign kept_code = above ? trim : (trim & ~bit_mask);
    assign kept_plus = {1'b0, kept_code} + 7'd1;

    // final pair, count(base) and count(base + 1)
    // A code measured again can read a count or two away from its first sum, because the tone's
    // edges walk a quarter count each period, so either side may miss the target by TOLERANCE.
    logic [SCALED_W-1:0] low_x16, high_x16, low_distance, high_distance;
    logic [6:0]          base_plus;
    logic                low_ok, high_ok, pair_ok;
    assign low_x16       = {count_low, 4'b0000};
    assign high_x16      = {count_high, 4'b0000};
    assign low_distance  = (low_x16 > TARGET) ? low_x16 - TARGET : TARGET - low_x16;
    assign high_distance = (high_x16 > TARGET) ? high_x16 - TARGET : TARGET - high_x16;
    assign base_plus     = {1'b0, base} + 7'd1;
    assign low_ok        = (low_x16 + TOLERANCE > TARGET) && (low_distance <= WINDOW);
    assign high_ok       = (high_x16 < TARGET + TOLERANCE) && (high_distance <= WINDOW);
    assign pair_ok       = low_ok && high_ok && (low_x16 >= high_x16) && !base_plus[6];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            trim         <= MIDDLE;
            done         <= 1'b0;
            fail         <= 1'b0;
            settle_count <= '0;
            rise_count   <= '0;
            fall_count   <= '0;
            rise_open    <= 1'b0;
            fall_open    <= 1'b0;
            sum          <= '0;
            in_gap       <= '0;
            out_gap      <= '0;
            bit_index    <= 3'd5;
            extra        <= 1'b0;
            need_high    <= 1'b0;
            base         <= '0;
            count_low    <= '0;
            count_high   <= '0;
        end else if (start_rise) begin
            state        <= SETTLING;
            trim         <= MIDDLE;
            done         <= 1'b0;
            fail         <= 1'b0;
            settle_count <= '0;
            rise_count   <= '0;
            fall_count   <= '0;
            rise_open    <= 1'b0;
            fall_open    <= 1'b0;
            sum          <= '0;
            in_gap       <= '0;
            out_gap      <= '0;
            bit_index    <= 3'd5;
            extra        <= 1'b0;
            need_high    <= 1'b0;
        end else if (state != IDLE && edge_missing) begin
            state <= IDLE;
            trim  <= MIDDLE;
            fail  <= 1'b1;
        end else if (state != IDLE) begin

            // edge watchdogs
            in_gap  <= in_rise  ? '0 : in_gap + 1'b1;
            out_gap <= out_rise ? '0 : out_gap + 1'b1;

            // settling
            if (state == SETTLING && in_rise && !window_start)
                settle_count <= settle_count + 1'b1;
            if (window_start)
                state <= MEASURING;

            // delay windows, coincident edges count as zero
            if (rise_begin) begin
                rise_count <= rise_count + 1'b1;
                rise_open  <= !out_rise;
            end else if (out_rise) begin
                rise_open <= 1'b0;
            end

            if (fall_begin) begin
                fall_count <= fall_count + 1'b1;
                fall_open  <= !out_fall;
            end else if (out_fall) begin
                fall_open <= 1'b0;
            end

            sum <= sum + SUM_W'(rise_open) + SUM_W'(fall_open);

            // successive approximation
            if (measured) begin
                state        <= SETTLING;
                settle_count <= '0;
                rise_count   <= '0;
                fall_count   <= '0;
                sum          <= '0;

                if (extra) begin
                    state <= EVALUATING;
                    if (need_high)
                        count_high <= sum;
                    else
                        count_low <= sum;
                end else if (bit_index != 3'd0) begin
                    trim      <= kept_code | (bit_mask >> 1);
                    bit_index <= bit_index - 1'b1;
                end else begin
                    extra <= 1'b1;

                    // Code 63 above the target pairs with 62 as the lower code, so that its
                    // reading meets the same TOLERANCE above the target as code 0's does below.
                    if (above && !kept_plus[6]) begin
                        base      <= kept_code;
                        count_low <= sum;
                        need_high <= 1'b1;
                        trim      <= kept_plus[5:0];
                    end else begin
                        base       <= trim & ~bit_mask;
                        count_high <= sum;
                        need_high  <= 1'b0;
                        trim       <= trim & ~bit_mask;
                    end
                end
            end

            // accept only a straddling pair inside the window
            if (state == EVALUATING) begin
                state <= IDLE;
                if (pair_ok) begin
                    done <= 1'b1;
                    trim <= (low_distance <= high_distance) ? base : base_plus[5:0];
                end else begin
                    fail <= 1'b1;
                    trim <= MIDDLE;
                end
            end
        end
    end

endmodule
