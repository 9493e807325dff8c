`timescale 1ns / 1ps

// Burst qualifier. It registers the latch decision on every falling edge of
// the gated clock and raises wake after 32 consecutive above-threshold
// decisions. A single miss clears both the count and wake. The first 16
// decisions after reset are ignored, because the analog chain has not settled
// yet and reads "above" whatever the field (up to 13 decisions at the slow
// corner, while the feedback divider's capacitors take up vdr's level).
module qualifier (
    input  logic clk,
    input  logic rst,
    input  logic dec,
    output logic wake
);

    localparam int unsigned IGNORED = 16;
    localparam int unsigned NEEDED  = 32;

    logic [4:0] settle;
    logic [5:0] count;

    always_ff @(negedge clk or posedge rst) begin
        if (rst) begin
            settle <= '0;
            count  <= '0;
            wake   <= 1'b0;
        end else if (settle != 5'(IGNORED)) begin
            settle <= settle + 5'd1;
            count  <= '0;
            wake   <= 1'b0;
        end else if (!dec) begin
            count <= '0;
            wake  <= 1'b0;
        end else begin
            // saturating count
            if (count != '1)
                count <= count + 6'd1;
            wake <= (count >= 6'(NEEDED - 1));
        end
    end

endmodule
