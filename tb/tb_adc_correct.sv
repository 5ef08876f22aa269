// ============================================================================
// tb_adc_correct.sv
// Self-checking testbench of adc_correct
// ============================================================================

`timescale 1ns / 1ps

module tb_adc_correct;

    localparam real PERIOD      = 25.0;
    localparam real DIGIT_DELAY = 1.7;
    localparam int  LATENCY     = 5;
    localparam int  DEPTH       = 1 << 16;
    localparam int  REPORTED    = 20;

    // ------------------------------------------------------------------------
    // Stream
    // ------------------------------------------------------------------------

    // Each entry holds the expected code above the 15-bit digit word.
    logic [22:0] stream [DEPTH];
    int          samples;
    int          reset_sample;
    string       path;

    function automatic logic [14:0] word (input int index);
        if (index < 0 || index >= samples)
            return '0;
        return stream[index][14:0];
    endfunction

    function automatic logic [1:0] stage_bits (input int index, input int stage);
        logic [14:0] all;
        all = word(index);
        return all[2 * stage +: 2];
    endfunction

    function automatic logic [2:0] flash_bits (input int index);
        logic [14:0] all;
        all = word(index);
        return all[14:12];
    endfunction

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic [1:0]  stage_digits [6];
    logic [2:0]  flash_digits = '0;
    logic [14:0] digits;
    logic [7:0]  code;
    logic        valid;

    initial
        for (int s = 0; s < 6; s++)
            stage_digits[s] = '0;

    assign digits = {flash_digits,
                     stage_digits[5], stage_digits[4], stage_digits[3],
                     stage_digits[2], stage_digits[1], stage_digits[0]};

    adc_correct dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .digits (digits),
        .code   (code),
        .valid  (valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Digits with the converter's timing
    // ------------------------------------------------------------------------

    // fall_count is k at falling edge F_k. Stage 1 decides sample k at F_k,
    // stage 2 at the rising edge after it, stage 3 at F_(k+1) and so on, and
    // the flash at F_(k+3).
    int fall_count = 0;

    always @(negedge clk) begin
        stage_digits[0] <= #DIGIT_DELAY stage_bits(fall_count,     0);
        stage_digits[2] <= #DIGIT_DELAY stage_bits(fall_count - 1, 2);
        stage_digits[4] <= #DIGIT_DELAY stage_bits(fall_count - 2, 4);
        flash_digits    <= #DIGIT_DELAY flash_bits(fall_count - 3);
        fall_count      <= fall_count + 1;
    end

    // At a rising edge fall_count is already one past the sample that
    // stage 1 decided at the falling edge before it.
    always @(posedge clk) begin
        stage_digits[1] <= #DIGIT_DELAY stage_bits(fall_count - 1, 1);
        stage_digits[3] <= #DIGIT_DELAY stage_bits(fall_count - 2, 3);
        stage_digits[5] <= #DIGIT_DELAY stage_bits(fall_count - 3, 5);
    end

    // ------------------------------------------------------------------------
    // Stream loading and resets
    // ------------------------------------------------------------------------

    logic armed = 1'b0;

    initial begin
        if (!$value$plusargs("stream=%s", path))
            $fatal(1, "no +stream=FILE given");
        if (!$value$plusargs("samples=%d", samples))
            $fatal(1, "no +samples=N given");
        if (!$value$plusargs("reset_sample=%d", reset_sample))
            $fatal(1, "no +reset_sample=N given");
        if (samples < 1 || samples + LATENCY >= DEPTH)
            $fatal(1, "%0d samples do not fit the stream memory", samples);
        if (reset_sample < 8 || reset_sample > samples - 8)
            $fatal(1, "reset at sample %0d is outside the stream", reset_sample);

        $readmemh(path, stream);
        for (int n = 0; n < samples; n++)
            if ($isunknown(stream[n]))
                $fatal(1, "stream entry %0d is missing or unreadable", n);
        if (!$isunknown(stream[samples]))
            $fatal(1, "stream holds more than %0d entries", samples);

        // first reset released in the low phase, as in the converter benches
        #1 rst_n = 1'b0;
        #(PERIOD) armed = 1'b1;
        wait (fall_count == 2);
        #2.5 rst_n = 1'b1;

        // second reset released in the high phase
        wait (fall_count == reset_sample + 1);
        #5 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #4 rst_n = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Expected validity
    // ------------------------------------------------------------------------

    // run counts rising edges since reset was released. At F_(n+5), sample n
    // was captured wholly after the release when run is at least 5.
    int run = 0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            run <= 0;
        else if (run < 6)
            run <= run + 1;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int failures        = 0;
    int vectors         = 0;
    int unknown_outputs = 0;

    task automatic report_miss (input string what, input int sample);
        failures++;
        if (failures <= REPORTED)
            $display("miss at sample %0d (%0t ps): %s, code %b, valid %b, expected %0d",
                     sample, $time, what, code, valid, stream[sample][22:15]);
    endtask

    task automatic compare (input int sample);
        vectors++;
        if (code !== stream[sample][22:15])
            report_miss("wrong code", sample);
    endtask

    // Icarus 13 reports every concatenation as unknown to $isunknown, so
    // the outputs are gathered on a wire first.
    logic [8:0] outputs;

    assign outputs = {code, valid};

    // Outputs are read before the edge, so an edge of either kind sees the
    // value held over the half period before it.
    always @(posedge clk)
        if (armed && $isunknown(outputs))
            unknown_outputs++;

    int sample;

    always @(negedge clk) begin
        sample = fall_count - LATENCY;

        if (armed && $isunknown(outputs))
            unknown_outputs++;

        // The first whole sample after a release may still be flagged
        // invalid; every later one must be valid.
        if (sample >= 0) begin
            if (run < 5) begin
                if (valid !== 1'b0)
                    report_miss("valid on a sample taken before reset ended", sample);
            end else if (run == 5) begin
                if (valid === 1'b1)
                    compare(sample);
                else if (valid !== 1'b0)
                    report_miss("valid unknown", sample);
            end else begin
                if (valid !== 1'b1)
                    report_miss("valid missing", sample);
                else
                    compare(sample);
            end
        end

        if (sample == samples - 1) begin
            $display("failures = %0d", failures);
            $display("vectors = %0d", vectors);
            $display("unknown_outputs = %0d", unknown_outputs);
            $finish;
        end
    end

endmodule
