// WILCA controller smoke testbench

`timescale 1ns/1ps

module controller_smoke_tb;

    localparam integer MAX_EDGES = 2048;
    localparam real PERIOD = 50.0;
    localparam real CODE_DELAY = 65.6;
    localparam integer DROP_ERROR = 300;

    // Case settings
    real    skew_ps;
    real    step_ps;
    real    slope_lsb_per_ps;
    real    offset0;
    real    offset1;
    integer mode;
    integer first_step;
    integer avg32_setting;
    integer release_high;
    integer test_trim_setting;
    integer edges_to_run;
    integer pairs;
    integer step_edges;

    // Controller pins
    logic        clk;
    logic        rst_n;
    logic        phase;
    logic [9:0]  code0;
    logic [9:0]  code1;
    logic        avg32;
    logic        test_en;
    logic        test_convert;
    logic [4:0]  test_trim;
    logic [11:0] dout;
    logic        invert;
    logic        cal_done;
    logic        cal_err;
    logic        dir;
    logic [4:0]  trim1;
    logic [1:0]  dither;

    wilca_ctrl dut (
        .clk(clk), .rst_n(rst_n), .phase(phase), .code0(code0), .code1(code1),
        .avg32(avg32), .test_en(test_en), .test_convert(test_convert), .test_trim(test_trim),
        .dout(dout), .invert(invert), .cal_done(cal_done), .cal_err(cal_err), .dir(dir),
        .trim1(trim1), .dither(dither)
    );

    // Emulated channel state
    logic   divider;
    integer edge_number;
    integer errors;
    integer sample_code [0:MAX_EDGES-1];
    integer sample_dither [0:MAX_EDGES-1];
    integer sample_polarity [0:MAX_EDGES-1];
    integer captured_dither0;
    integer captured_dither1;
    integer pending_code;
    integer pending_channel;
    integer done_edge;
    integer finish_edge;
    integer clamped_low;
    integer clamped_high;
    integer expected_correction;
    logic   correction_known;
    logic   signal_mode;
    real    signal_level;

    // Reference search
    integer reference_trial;
    integer reference_bit;
    integer reference_dir;
    integer reference_steps;
    logic   reference_finished;

    // Values before the edge
    logic [4:0]  trim_before;
    logic        invert_before;
    logic [1:0]  dither_before;
    logic        phase_at_edge;
    integer      word_at_edge;

    task automatic fail(input string message);
        errors = errors + 1;
        if (errors <= 20)
            $display("error at edge %0d: %s", edge_number, message);
    endtask

    function automatic integer quantize(input real value);
        integer code;
        code = $rtoi($floor(value + 0.5));
        if (code < 0)
            code = 0;
        if (code > 1023)
            code = 1023;
        return code;
    endfunction

    function automatic integer step_start_edge(input integer step);
        return first_step + step * step_edges;
    endfunction

    function automatic integer clamp_word(input integer value);
        if (value < 0)
            return 0;
        if (value > 4092)
            return 4092;
        return value;
    endfunction

    // Sum one channel's codes over one half of a step
    function automatic integer half_sum(input integer start, input integer channel);
        integer total;
        integer s;
        total = 0;
        for (s = start; s < start + 2 * pairs; s = s + 1)
            if (((s - start) % 2) == channel)
                total = total + sample_code[s];
        return total;
    endfunction

    // Difference of the invert-low and invert-high sums of one step
    function automatic integer step_difference(input integer step);
        integer first_start;
        integer second_start;
        integer first_sum;
        integer second_sum;
        first_start = step_start_edge(step);
        second_start = first_start + 2 * pairs + 2;
        first_sum = half_sum(first_start, 0) + half_sum(first_start, 1);
        second_sum = half_sum(second_start, 0) + half_sum(second_start, 1);
        if (sample_polarity[first_start] == 0)
            return first_sum - second_sum;
        return second_sum - first_sum;
    endfunction

    // Round 4 (sum1 - sum0) / 2N, halves upward
    function automatic integer step_correction(input integer step);
        integer first_start;
        integer second_start;
        integer difference;
        integer rounded;
        first_start = step_start_edge(step);
        second_start = first_start + 2 * pairs + 2;
        difference = half_sum(first_start, 1) + half_sum(second_start, 1)
                     - half_sum(first_start, 0) - half_sum(second_start, 0);
        rounded = $rtoi($floor(4.0 * difference / (2.0 * pairs) + 0.5));
        return rounded;
    endfunction

    // Check each dither value appears equally often in one half
    task automatic check_dither_half(input integer start, input integer channel);
        integer counts [0:3];
        integer s;
        integer k;
        for (k = 0; k < 4; k = k + 1)
            counts[k] = 0;
        for (s = start; s < start + 2 * pairs; s = s + 1)
            if (((s - start) % 2) == channel)
                counts[sample_dither[s]] = counts[sample_dither[s]] + 1;
        for (k = 0; k < 4; k = k + 1)
            if (counts[k] != pairs / 4)
                fail($sformatf("channel %0d half from sample %0d saw dither %0d %0d times",
                               channel, start, k, counts[k]));
    endtask

    // Read settings
    initial begin
        if (!$value$plusargs("skew=%f", skew_ps)) skew_ps = 0.0;
        if (!$value$plusargs("step=%f", step_ps)) step_ps = 2.2;
        if (!$value$plusargs("slope=%f", slope_lsb_per_ps)) slope_lsb_per_ps = 0.27;
        if (!$value$plusargs("offset0=%f", offset0)) offset0 = 0.0;
        if (!$value$plusargs("offset1=%f", offset1)) offset1 = 0.0;
        if (!$value$plusargs("mode=%d", mode)) mode = 0;
        if (!$value$plusargs("avg32=%d", avg32_setting)) avg32_setting = 0;
        if (!$value$plusargs("release_high=%d", release_high)) release_high = 0;
        if (!$value$plusargs("test_trim=%d", test_trim_setting)) test_trim_setting = 16;
        if (!$value$plusargs("edges=%d", edges_to_run)) edges_to_run = 200;
        pairs = avg32_setting ? 32 : 4;
        step_edges = 4 * pairs + 4;
    end

    // Clock
    initial clk = 1'b0;
    always #(PERIOD / 2) clk = !clk;

    // Phase divider reset with the controller
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            divider <= 1'b1;
        else
            divider <= !divider;

    always @(negedge clk or negedge rst_n)
        if (!rst_n)
            phase <= 1'b1;
        else
            phase <= divider;

    // Capture dither at each track start
    always @(negedge clk)
        if (rst_n) begin
            if (divider)
                captured_dither0 = dither;
            else
                captured_dither1 = dither;
        end

    // Sample, read and record at each edge
    always @(posedge clk) begin
        if (rst_n) begin
            real value;
            real delay_error;
            integer polarity_sign;
            edge_number = edge_number + 1;
            phase_at_edge = phase;
            trim_before = trim1;
            invert_before = invert;
            dither_before = dither;
            word_at_edge = phase ? code0 : code1;

            // Sample the input as the channel of this edge
            polarity_sign = invert ? -1 : 1;
            value = 512.0 + signal_level + (phase ? offset0 : offset1);
            if (!signal_mode && !phase) begin
                delay_error = skew_ps + step_ps * (integer'(trim1) - 16);
                value = value - polarity_sign * slope_lsb_per_ps * delay_error;
            end
            if (!signal_mode)
                value = value + (phase ? captured_dither0 : captured_dither1) / 4.0;
            pending_code = quantize(value);
            pending_channel = phase ? 0 : 1;
            sample_polarity[edge_number] = invert;
            sample_dither[edge_number] = phase ? captured_dither0 : captured_dither1;
            if (edge_number > 0 && !signal_mode
                && sample_polarity[edge_number] != sample_polarity[edge_number - 1])
                pending_code = quantize(pending_code + DROP_ERROR);
            sample_code[edge_number] = pending_code;
            fork
                deliver(pending_channel, pending_code);
            join_none
            #1 check_edge();
        end
    end

    task automatic deliver(input integer channel, input integer code);
        #(CODE_DELAY);
        if (channel == 0)
            code0 = code[9:0];
        else
            code1 = code[9:0];
    endtask

    // Check the controller after each edge
    task automatic check_edge();
        integer expected_word;
        integer raw;

        if ((^{dout, invert, cal_done, cal_err, dir, trim1, dither}) === 1'bx)
            fail("unknown output");

        // Mark the sample taken at an invert change as dropped
        if (invert != invert_before && !signal_mode) begin
            sample_code[edge_number] = quantize(sample_code[edge_number] + DROP_ERROR);
            pending_code = sample_code[edge_number];
            fork
                deliver(pending_channel, pending_code);
            join_none
        end

        if (!phase_at_edge && (trim1 != trim_before || invert != invert_before
                               || dither != dither_before))
            fail("trim1, invert or dither changed at a channel-1 edge");

        // Expected output word
        raw = 4 * word_at_edge;
        if (!phase_at_edge && mode == 0 && finish_edge >= 0 && edge_number > finish_edge) begin
            if (!correction_known) begin
                expected_correction = step_correction(4);
                correction_known = 1'b1;
                $display("edge %0d expected correction %0d quarter LSB",
                         edge_number, expected_correction);
            end
            raw = raw - expected_correction;
        end
        expected_word = clamp_word(raw);
        if (edge_number >= 2 && dout !== expected_word[11:0])
            fail($sformatf("dout %0d, expected %0d from code %0d", dout, expected_word, word_at_edge));
        if (edge_number >= 2 && raw < 0)
            clamped_low = clamped_low + 1;
        if (edge_number >= 2 && raw > 4092)
            clamped_high = clamped_high + 1;

        // Done flag
        if (cal_done && done_edge < 0) begin
            done_edge = edge_number;
            $display("edge %0d cal_done asserted, trim1 %0d cal_err %0d", edge_number, trim1, cal_err);
            signal_mode = 1'b1;
        end
        if (mode == 1 && cal_done)
            fail("cal_done asserted in test mode");

        if (mode == 2) begin
            if (invert || dither != 2'd0)
                fail("invert or dither active in plain conversion");
            if (phase_at_edge && trim1 != test_trim_setting[4:0])
                fail("trim1 differs from test_trim in plain conversion");
        end else begin
            check_search();
        end

        if (signal_mode && mode != 1 && dither != 2'd0)
            fail("dither active after calibration");
    endtask

    // Follow the search from the sampled codes
    task automatic check_search();
        integer relative;
        integer step;
        integer difference;
        integer expected_trim;
        integer start;

        if (edge_number < first_step)
            relative = -1;
        else
            relative = (edge_number - first_step) % step_edges;
        step = (edge_number - first_step) / step_edges;

        // Step start: decide the previous step and move the trim
        if (edge_number >= first_step && relative == 0 && !reference_finished) begin
            if (step > 0) begin
                difference = step_difference(step - 1);
                reference_dir = difference >= 0;
                if (mode == 0) begin
                    if (difference < 0)
                        reference_trial = reference_trial & ~(1 << reference_bit);
                    if (reference_bit == 0) begin
                        reference_finished = 1'b1;
                        finish_edge = edge_number;
                    end else begin
                        reference_bit = reference_bit - 1;
                        reference_trial = reference_trial | (1 << reference_bit);
                    end
                end
                $display("edge %0d step %0d difference %0d dir %0d trim1 %0d",
                         edge_number, step, difference, reference_dir, trim1);
                if (dir !== reference_dir[0])
                    fail($sformatf("dir %0d, expected %0d", dir, reference_dir));
            end
            expected_trim = mode == 1 ? test_trim_setting : reference_trial;
            if (trim1 != expected_trim[4:0])
                fail($sformatf("trim1 %0d, expected %0d", trim1, expected_trim));
            if (step > 0) begin
                start = step_start_edge(step - 1);
                check_dither_half(start, 0);
                check_dither_half(start, 1);
                check_dither_half(start + 2 * pairs + 2, 0);
                check_dither_half(start + 2 * pairs + 2, 1);
            end
        end else if (edge_number >= first_step && !reference_finished) begin
            if (trim1 != trim_before)
                fail("trim1 changed inside a step");
        end

        // One invert toggle a step, and a return to low when the search closes
        if (edge_number >= first_step && !reference_finished) begin
            if (relative == 2 * pairs) begin
                if (invert == invert_before)
                    fail("invert did not toggle");
            end else if (relative == 4 * pairs + 2 && mode == 0 && reference_bit == 0) begin
                if (invert)
                    fail("invert not returned low at the end of the search");
            end else if (invert != invert_before) begin
                fail("invert changed outside its toggle edge");
            end
        end else if (invert != invert_before) begin
            fail("invert changed outside a step");
        end
    endtask

    // Run one case
    initial begin
        errors = 0;
        edge_number = -1;
        done_edge = -1;
        finish_edge = -1;
        clamped_low = 0;
        clamped_high = 0;
        correction_known = 1'b0;
        signal_mode = 1'b0;
        signal_level = 0.0;
        captured_dither0 = 0;
        captured_dither1 = 0;
        reference_trial = 16;
        reference_bit = 4;
        reference_dir = 0;
        reference_finished = 1'b0;
        code0 = 10'd300;
        code1 = 10'd700;
        #0;
        avg32 = avg32_setting[0];
        test_en = mode == 1;
        // Test mode starts measuring two edges after reset, calibration after eight
        first_step = mode == 1 ? 2 : 8;
        test_convert = mode == 2;
        test_trim = test_trim_setting[4:0];
        signal_mode = mode == 2;
        rst_n = 1'b0;

        // Check the outputs under reset
        #5;
        if ((^{dout, invert, cal_done, cal_err, dir, trim1, dither}) === 1'bx)
            fail("unknown output under reset");

        // Release reset while the clock is low or high
        #(release_high ? 135 : 105);
        if (clk)
            $display("reset released at %0.1f ns with the clock high", $realtime);
        else
            $display("reset released at %0.1f ns with the clock low", $realtime);
        rst_n = 1'b1;

        wait (edge_number >= edges_to_run);
        #1;
        $display("summary trim1 %0d cal_done_edge %0d cal_err %0d dir %0d correction %0d errors %0d clamped_low %0d clamped_high %0d",
                 trim1, done_edge, cal_err, dir, correction_known ? expected_correction : 0,
                 errors, clamped_low, clamped_high);
        $finish;
    end

    // Drive levels beyond both ends of the range once converting
    always @(posedge clk)
        if (signal_mode) begin
            case ((edge_number / 6) % 6)
                0: signal_level = -600.0;
                1: signal_level = 0.0;
                2: signal_level = 600.0;
                3: signal_level = -511.8;
                4: signal_level = 510.6;
                default: signal_level = 17.3;
            endcase
        end

endmodule
