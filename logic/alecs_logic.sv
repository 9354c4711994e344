// =============================================================================
// alecs_logic.sv  retime and digital error correction of the pipeline
// =============================================================================
// A sample is taken at the p2e fall just after the clk rising edge that starts
// period n. Its code is written on the clk rising edge that starts period n + 5
// and holds for one period, so the latency is 5 periods from the sampling edge.
// Each stage input is {cNh, cNl} of its two comparators, and flash is
// {f1, f2, f3}.
`timescale 1ns / 1ps

module alecs_logic (
    input  logic       clk,
    input  logic       pd,
    input  logic       reset,
    input  logic [1:0] stage1,
    input  logic [1:0] stage2,
    input  logic [1:0] stage3,
    input  logic [1:0] stage4,
    input  logic [1:0] stage5,
    input  logic [1:0] stage6,
    input  logic [2:0] flash,
    output logic [7:0] code,
    output logic       valid
);

    localparam int LATENCY = 5;

    // -------------------------------------------------------------------------
    // Reset and power-down synchroniser
    // -------------------------------------------------------------------------
    // Asserts at once and releases on the second rising clk edge, so that
    // every register below is known as soon as reset or pd is applied.
    logic       hold_request;
    logic [1:0] hold_sync;
    logic       hold;

    assign hold_request = pd | reset;

    always_ff @(posedge clk or posedge hold_request) begin
        if (hold_request)
            hold_sync <= 2'b11;
        else
            hold_sync <= {hold_sync[0], 1'b0};
    end

    assign hold = hold_sync[1];

    // -------------------------------------------------------------------------
    // Decision capture
    // -------------------------------------------------------------------------
    // Each decision is taken in the middle of its hold window. Stages 1, 2, 4
    // and 6 latch on p1, so they are taken on the falling clk edge of the same
    // period. Stages 3, 5 and the flash latch on p2 and are taken on the next
    // rising edge. Each stage keeps ch + cl (0, 1 or 2), its decision plus one.
    logic [1:0] early1, early2, early4, early6;
    logic [1:0] late3, late5, late_flash;

    always_ff @(negedge clk or posedge hold) begin
        if (hold) begin
            early1 <= 2'd0;
            early2 <= 2'd0;
            early4 <= 2'd0;
            early6 <= 2'd0;
        end else begin
            early1 <= stage1[1] + stage1[0];
            early2 <= stage2[1] + stage2[0];
            early4 <= stage4[1] + stage4[0];
            early6 <= stage6[1] + stage6[0];
        end
    end

    always_ff @(posedge clk or posedge hold) begin
        if (hold) begin
            late3      <= 2'd0;
            late5      <= 2'd0;
            late_flash <= 2'd0;
        end else begin
            late3      <= stage3[1] + stage3[0];
            late5      <= stage5[1] + stage5[0];
            late_flash <= flash[2] + flash[1] + flash[0];
        end
    end

    // -------------------------------------------------------------------------
    // Alignment
    // -------------------------------------------------------------------------
    // On the rising edge that starts period j the captures hold stage 1 of
    // sample j-1, stage 2 of j-2, stages 3 and 4 of j-3, stages 5 and 6 of j-4
    // and the flash of j-5. Shift registers of 2 bits a period bring all of
    // them to sample j-5.
    logic [7:0] delay1;
    logic [5:0] delay2;
    logic [3:0] delay3, delay4;
    logic [1:0] delay5, delay6;

    always_ff @(posedge clk or posedge hold) begin
        if (hold) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            delay4 <= '0;
            delay5 <= '0;
            delay6 <= '0;
        end else begin
            delay1 <= {delay1[5:0], early1};
            delay2 <= {delay2[3:0], early2};
            delay3 <= {delay3[1:0], late3};
            delay4 <= {delay4[1:0], early4};
            delay5 <= late5;
            delay6 <= early6;
        end
    end

    // -------------------------------------------------------------------------
    // Error correction
    // -------------------------------------------------------------------------
    // code = 128 + 64 d1 + 32 d2 + 16 d3 + 8 d4 + 4 d5 + 2 d6 + t - 2 with
    // d = s - 1 reduces to the weighted sum of s below. It spans 0 to 255
    // exactly, so it never leaves the 8-bit range and needs no clipping.
    logic [7:0] sum;
    logic [2:0] flush;

    assign sum = {delay1[7:6], 6'd0} + {1'b0, delay2[5:4], 5'd0} + {2'b0, delay3[3:2], 4'd0}
               + {3'b0, delay4[3:2], 3'd0} + {4'b0, delay5, 2'd0} + {5'b0, delay6, 1'b0}
               + {6'b0, late_flash};

    always_ff @(posedge clk or posedge hold) begin
        if (hold)
            code <= 8'd0;
        else
            code <= sum;
    end

    // valid rises with the code of the sample taken on the releasing edge
    always_ff @(posedge clk or posedge hold) begin
        if (hold) begin
            flush <= 3'd0;
            valid <= 1'b0;
        end else if (!valid) begin
            flush <= flush + 3'd1;
            valid <= flush == 3'(LATENCY - 1);
        end
    end

endmodule
