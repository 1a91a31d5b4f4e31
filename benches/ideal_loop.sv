// Ideal second-order loop

`timescale 1ns / 1ps

module ideal_loop (
    input  logic clk,
    input  logic rst,
    input  real  u,
    output logic d,
    output real  v1,
    output real  v2
);

    real feedback;

    // Integrate and decide once a clock
    always @(posedge clk or posedge rst) begin
        if (rst) begin
            v1 = 0.0;
            v2 = 0.0;
            d = 1'b0;
        end else begin
            feedback = d ? 1.0 : -1.0;
            v1 = v1 + 0.25 * (u - feedback);
            v2 = v2 + 0.5 * v1 - 0.25 * feedback;
            d = (v2 >= 0.0);
        end
    end

endmodule
