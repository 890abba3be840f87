// WILCA calibration controller

// The controller has no delays of its own. A precision of 100 ps lets ngspice's Icarus shim pass
// over the few picoseconds that an analog step rejected just after a clock edge takes back.
`timescale 1ns/100ps

module wilca_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        phase,
    input  logic [9:0]  code0,
    input  logic [9:0]  code1,
    input  logic        avg32,
    input  logic        test_en,
    input  logic        test_convert,
    input  logic [4:0]  test_trim,
    output logic [11:0] dout,
    output logic        invert,
    output logic        cal_done,
    output logic        cal_err,
    output logic        dir,
    output logic [4:0]  trim1,
    output logic [1:0]  dither
);

    localparam logic [3:0] WAKE_EDGES = 4'd8;
    localparam logic [3:0] TEST_WAKE_EDGES = 4'd2;
    localparam logic [4:0] TRIM_MIDDLE = 5'd16;
    localparam logic [11:0] WORD_TOP = 12'd4092;

    // Step registers
    logic [3:0]         edge_count;
    logic               running;
    logic [7:0]         position;
    logic               have_sums;
    logic               finished;
    logic [2:0]         bit_index;
    logic [4:0]         trial;
    logic               first_inverted;
    logic [16:0]        sum_first;
    logic [16:0]        sum_channel0;
    logic [16:0]        sum_channel1;
    logic signed [13:0] correction;

    // Step timing
    logic [7:0] pairs;
    logic [7:0] first_last;
    logic [7:0] toggle_position;
    logic [7:0] second_first;
    logic [7:0] second_last;
    logic [7:0] step_length;
    logic [7:0] closing_position;

    always_comb begin
        pairs            = avg32 ? 8'd32 : 8'd4;
        toggle_position  = pairs << 1;
        first_last       = toggle_position + 8'd1;
        second_first     = toggle_position + 8'd4;
        second_last      = (pairs << 2) + 8'd3;
        step_length      = (pairs << 2) + 8'd4;
        closing_position = (pairs << 2) + 8'd2;
    end

    // Mode and edge decode
    logic [3:0] wake_edges;
    logic calibrating;
    logic searching;
    logic step_start;
    logic accumulate_first;
    logic accumulate_second;
    logic closing;

    always_comb begin
        calibrating       = !test_convert;
        searching         = calibrating && !test_en;
        // Start measuring in test mode as soon as the codes are valid, to keep transistor runs short
        wake_edges        = test_en ? TEST_WAKE_EDGES : WAKE_EDGES;
        step_start        = calibrating && phase && !finished
                            && (running ? position == step_length : edge_count == wake_edges);
        accumulate_first  = running && !step_start
                            && position >= 8'd2 && position <= first_last;
        accumulate_second = running && !step_start
                            && position >= second_first && position <= second_last;
        // Stop the dither two edges before the final trim, so the first calibrated word has none
        closing           = searching && (finished
                            || (running && bit_index == 3'd0 && position >= closing_position));
    end

    // Word read at this edge
    logic [9:0]         word;
    logic [11:0]        word_scaled;
    logic signed [14:0] word_corrected;
    logic [11:0]        word_low;
    logic [11:0]        word_out;

    assign word_low = word_corrected[11:0];

    always_comb begin
        word        = phase ? code0 : code1;
        word_scaled = {word, 2'b00};
        if (!phase && searching && finished)
            word_corrected = $signed({3'b000, word_scaled}) - correction;
        else
            word_corrected = $signed({3'b000, word_scaled});
        if (word_corrected < 0)
            word_out = 12'd0;
        else if (word_corrected > $signed({3'b000, WORD_TOP}))
            word_out = WORD_TOP;
        else
            word_out = word_low;
    end

    // Decision of the finished step
    logic [17:0]        sum_total;
    logic [17:0]        sum_second;
    logic               keep;
    logic [4:0]         bit_mask;
    logic [4:0]         kept;
    logic [4:0]         next_trial;
    logic signed [18:0] offset_difference;
    logic signed [18:0] offset_rounded;

    always_comb begin
        sum_total  = {1'b0, sum_channel0} + {1'b0, sum_channel1};
        sum_second = sum_total - {1'b0, sum_first};

        // Keep the trial bit when the invert-low sum is at least the invert-high sum
        if (first_inverted)
            keep = sum_second >= {1'b0, sum_first};
        else
            keep = {1'b0, sum_first} >= sum_second;

        bit_mask   = 5'd1 << bit_index;
        kept       = keep ? trial : (trial & ~bit_mask);
        next_trial = kept | (bit_mask >> 1);

        // Round 4 (sum1 - sum0) / 2N to quarter LSB, halves upward
        offset_difference = $signed({2'b00, sum_channel1}) - $signed({2'b00, sum_channel0});
        if (avg32)
            offset_rounded = (offset_difference + 19'sd8) >>> 4;
        else
            offset_rounded = (offset_difference + 19'sd1) >>> 1;
    end

    // Edge count after reset
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            edge_count <= 4'd0;
        else if (edge_count != WAKE_EDGES)
            edge_count <= edge_count + 4'd1;
    end

    // Step sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running        <= 1'b0;
            position       <= 8'd0;
            have_sums      <= 1'b0;
            finished       <= 1'b0;
            bit_index      <= 3'd4;
            trial          <= TRIM_MIDDLE;
            first_inverted <= 1'b0;
            correction     <= '0;
            cal_err        <= 1'b0;
            dir            <= 1'b0;
        end else if (step_start) begin
            running        <= 1'b1;
            position       <= 8'd1;
            have_sums      <= 1'b1;
            first_inverted <= invert;
            if (have_sums) begin
                dir <= keep;
                if (searching) begin
                    if (bit_index == 3'd0) begin
                        running    <= 1'b0;
                        finished   <= 1'b1;
                        trial      <= kept;
                        cal_err    <= kept == 5'd0 || kept == 5'd31;
                        correction <= offset_rounded[13:0];
                    end else begin
                        trial     <= next_trial;
                        bit_index <= bit_index - 3'd1;
                    end
                end
            end
        end else if (running && position != step_length) begin
            position <= position + 8'd1;
        end
    end

    // Sums over one step
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum_first    <= '0;
            sum_channel0 <= '0;
            sum_channel1 <= '0;
        end else if (step_start) begin
            sum_first    <= '0;
            sum_channel0 <= '0;
            sum_channel1 <= '0;
        end else if (accumulate_first || accumulate_second) begin
            if (accumulate_first)
                sum_first <= sum_first + {7'd0, word};
            if (phase)
                sum_channel0 <= sum_channel0 + {7'd0, word};
            else
                sum_channel1 <= sum_channel1 + {7'd0, word};
        end
    end

    // Trim, invert and dither on channel-0 edges
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim1  <= TRIM_MIDDLE;
            invert <= 1'b0;
            dither <= 2'd0;
        end else if (phase) begin
            if (!calibrating) begin
                trim1  <= test_trim;
                invert <= 1'b0;
                dither <= 2'd0;
            end else if (closing) begin
                invert <= 1'b0;
                dither <= 2'd0;
                if (step_start)
                    trim1 <= kept;
            end else begin
                dither <= dither + 2'd1;
                if (step_start)
                    trim1 <= test_en ? test_trim : (have_sums ? next_trial : trial);
                if (running && !step_start && position == toggle_position)
                    invert <= !invert;
            end
        end
    end

    // Output word and done flag
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dout     <= 12'd0;
            cal_done <= 1'b0;
        end else begin
            dout <= word_out;
            if (!calibrating)
                cal_done <= cal_done || edge_count >= 4'd2;
            else if (searching)
                cal_done <= cal_done || (finished && phase);
            else
                cal_done <= 1'b0;
        end
    end

endmodule
