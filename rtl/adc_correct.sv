// ============================================================================
// adc_correct.sv
// Digit alignment and redundant-digit addition
// ============================================================================

`timescale 1ns / 1ps

module adc_correct (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] digits,
    output logic [7:0]  code,
    output logic        valid
);

    // Digit map: stage s (1 to 6) gives digits[2s-2] (above -Vref/4) and
    // digits[2s-1] (above +Vref/4); the flash gives digits[14:12].

    // ------------------------------------------------------------------------
    // Even stages decide after the rising edge, so they are taken on the
    // falling edge, in the middle of their valid window
    // ------------------------------------------------------------------------

    logic [1:0] even_q [3];

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            even_q[0] <= '0;
            even_q[1] <= '0;
            even_q[2] <= '0;
        end else begin
            even_q[0] <= digits[3:2];
            even_q[1] <= digits[7:6];
            even_q[2] <= digits[11:10];
        end
    end

    // ------------------------------------------------------------------------
    // Capture on the rising edge
    // ------------------------------------------------------------------------

    logic [1:0] stage_q [6];
    logic [2:0] flash_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int s = 0; s < 6; s++)
                stage_q[s] <= '0;
            flash_q <= '0;
        end else begin
            stage_q[0] <= digits[1:0];
            stage_q[1] <= even_q[0];
            stage_q[2] <= digits[5:4];
            stage_q[3] <= even_q[1];
            stage_q[4] <= digits[9:8];
            stage_q[5] <= even_q[2];
            flash_q    <= digits[14:12];
        end
    end

    // ------------------------------------------------------------------------
    // Delay alignment
    // ------------------------------------------------------------------------

    // At one rising edge stage 1 holds sample n, stages 2 and 3 sample n-1,
    // stages 4 and 5 sample n-2, stage 6 and the flash sample n-3.

    logic [1:0] stage1_d [3];
    logic [1:0] stage2_d [2];
    logic [1:0] stage3_d [2];
    logic [1:0] stage4_d;
    logic [1:0] stage5_d;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < 3; i++)
                stage1_d[i] <= '0;
            for (int i = 0; i < 2; i++) begin
                stage2_d[i] <= '0;
                stage3_d[i] <= '0;
            end
            stage4_d <= '0;
            stage5_d <= '0;
        end else begin
            stage1_d[0] <= stage_q[0];
            stage1_d[1] <= stage1_d[0];
            stage1_d[2] <= stage1_d[1];
            stage2_d[0] <= stage_q[1];
            stage2_d[1] <= stage2_d[0];
            stage3_d[0] <= stage_q[2];
            stage3_d[1] <= stage3_d[0];
            stage4_d    <= stage_q[3];
            stage5_d    <= stage_q[4];
        end
    end

    // ------------------------------------------------------------------------
    // Redundant-digit addition
    // ------------------------------------------------------------------------

    logic [1:0] weight [6];
    logic [1:0] flash_weight;
    logic [7:0] sum;

    assign weight[0]    = stage1_d[2][1] + stage1_d[2][0];
    assign weight[1]    = stage2_d[1][1] + stage2_d[1][0];
    assign weight[2]    = stage3_d[1][1] + stage3_d[1][0];
    assign weight[3]    = stage4_d[1]    + stage4_d[0];
    assign weight[4]    = stage5_d[1]    + stage5_d[0];
    assign weight[5]    = stage_q[5][1]  + stage_q[5][0];
    assign flash_weight = flash_q[2] + flash_q[1] + flash_q[0];

    assign sum = {weight[0], 6'b0}
               + {1'b0, weight[1], 5'b0}
               + {2'b0, weight[2], 4'b0}
               + {3'b0, weight[3], 3'b0}
               + {4'b0, weight[4], 2'b0}
               + {5'b0, weight[5], 1'b0}
               + {6'b0, flash_weight};

    // ------------------------------------------------------------------------
    // Output register and fill count
    // ------------------------------------------------------------------------

    logic [2:0] fill;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= '0;
            valid <= 1'b0;
            fill  <= '0;
        end else begin
            code <= sum;
            if (fill != 3'd5)
                fill <= fill + 3'd1;
            valid <= (fill == 3'd5);
        end
    end

endmodule
