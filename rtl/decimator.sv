// Sinc3 decimator

module decimator (
    input  logic        dclk,
    input  logic        rst,
    input  logic        dout,
    output logic [24:0] word,
    output logic        strobe
);

    logic [7:0]  phase;
    logic [24:0] integrator1;
    logic [24:0] integrator2;
    logic [24:0] integrator3;
    logic [24:0] delay1;
    logic [24:0] delay2;
    logic [24:0] delay3;
    logic [24:0] comb1;
    logic [24:0] comb2;
    logic [24:0] comb3;
    logic        last;

    // Integrate at the bit rate
    always_ff @(posedge dclk or posedge rst) begin
        if (rst) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= integrator1 + {24'd0, dout};
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
        end
    end

    // Count the bits of a word
    assign last = (phase == 8'd255);

    always_ff @(posedge dclk or posedge rst) begin
        if (rst) begin
            phase <= '0;
        end else begin
            phase <= phase + 8'd1;
        end
    end

    // Take the differences at the word rate
    always_comb begin
        comb1 = integrator3 - delay1;
        comb2 = comb1 - delay2;
        comb3 = comb2 - delay3;
    end

    always_ff @(posedge dclk or posedge rst) begin
        if (rst) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            word   <= '0;
            strobe <= 1'b0;
        end else begin
            strobe <= last;
            if (last) begin
                delay1 <= integrator3;
                delay2 <= comb1;
                delay3 <= comb2;
                word   <= comb3;
            end
        end
    end

endmodule
