// Dyadic digital pulse modulator for the 4-bit offset trim code.
`timescale 1ns/1ps

module ddpm_mod (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] code,
    output logic       stream
);

    logic [3:0] k;          // slot counter
    logic       slot_bit;

    // Slot k carries code[3 - tz(k)], slot 0 carries 0
    assign slot_bit = k[0] ? code[3] :
                      k[1] ? code[2] :
                      k[2] ? code[1] :
                      k[3] ? code[0] : 1'b0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            k      <= 4'd0;
            stream <= 1'b0;
        end else begin
            k      <= k + 4'd1;
            stream <= slot_bit;
        end
    end

endmodule
