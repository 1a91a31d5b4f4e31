// Decimator reset test

`timescale 1ns / 1ps

module decimator_reset_tb;

    localparam real HALF = 488.28125;
    localparam int WORDS = 4;

    logic        dclk;
    logic        rst;
    logic        din;
    logic [24:0] word;
    logic        strobe;
    logic [31:0] random_state = 32'h9e37_79b9;
    logic        checking = 1'b0;
    int          samples = 0;
    int          unknown = 0;

    decimator dut (
        .dclk(dclk),
        .rst(rst),
        .dout(din),
        .word(word),
        .strobe(strobe)
    );

    // Start the clock from an unknown level
    initial begin
        #(HALF / 2.0);
        dclk = 1'b0;
        forever #(HALF) dclk = ~dclk;
    end

    // Change the input after every falling edge, unknown until the first one
    always @(negedge dclk) begin
        #1;
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        din = random_state[31];
    end

    // Count the unknown output bits at every falling edge once the reset has risen
    always @(negedge dclk) begin
        if (checking) begin
            for (int i = 0; i < 25; i++) begin
                if (word[i] === 1'bx || word[i] === 1'bz) unknown++;
            end
            if (strobe === 1'bx || strobe === 1'bz) unknown++;
            samples++;
            if (samples % 256 == 0)
                $display("decimator_reset_tb: %0d samples, %0d unknown output bits", samples, unknown);
        end
    end

    initial begin
        $display("decimator_reset_tb: clock, input and reset start unknown");
        repeat (5) @(posedge dclk);
        #(HALF / 3.0);
        rst = 1'b0;
        repeat (7) @(posedge dclk);
        #(HALF / 3.0);
        rst = 1'b1;
        checking = 1'b1;
        $display("decimator_reset_tb: reset asserted at %0d ns", $time);
        repeat (4) @(negedge dclk);
        #(HALF / 2.0);
        rst = 1'b0;
        $display("decimator_reset_tb: reset released at %0d ns", $time);
        repeat (WORDS * 256 + 10) @(negedge dclk);
        #1;
        $display("decimator_reset_tb: %0d samples of 26 output bits, %0d unknown", samples, unknown);
        $display("RESULT unknown_outputs %0d", unknown);
        $finish;
    end

endmodule
