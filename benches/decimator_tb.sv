// Decimator testbench

`timescale 1ns / 1ps

module decimator_tb;

    localparam int TAPS = 766;
    localparam int LATENCY = 3;
    localparam int RING = 1024;
    localparam int SHOWN = 4;
    localparam real SLOW_HALF = 488.28125;
    localparam real FAST_HALF = 244.140625;
    localparam real PI = 3.14159265358979;

    typedef enum int {ZERO, ONE, ALTERNATE, OVERLOAD, RANDOM, MODEL} source_t;

    logic        dclk = 1'b0;
    logic        rst = 1'b1;
    logic        pattern = 1'b0;
    logic        din;
    logic        model_bit;
    logic [24:0] word;
    logic        strobe;
    logic        fast = 1'b0;
    real         u = 0.0;
    real         v1;
    real         v2;
    source_t     source = ZERO;

    longint      weight [TAPS];
    logic        history [RING];
    int          bits = 0;
    int          words = 0;
    int          word_errors = 0;
    int          strobe_errors = 0;
    int          failures = 0;
    int          total_words = 0;
    logic [31:0] random_state = 32'h2545_f491;

    decimator dut (
        .dclk(dclk),
        .rst(rst),
        .dout(din),
        .word(word),
        .strobe(strobe)
    );

    // The model decides on the falling edge, so its bit is steady at the rising edge
    modulator_model model (
        .clk(~dclk),
        .rst(rst),
        .u(u),
        .d(model_bit),
        .v1(v1),
        .v2(v2)
    );

    assign din = (source == MODEL) ? model_bit : pattern;

    // Run the bit clock at the slow or the fast rate
    always begin
        if (fast) #(FAST_HALF);
        else #(SLOW_HALF);
        dclk = ~dclk;
    end

    // Build the sinc3 weights by convolving three boxcars
    function automatic void make_weights();
        longint pair [2 * 256 - 1];
        longint sum;
        for (int i = 0; i < 2 * 256 - 1; i++) begin
            pair[i] = 0;
            for (int j = 0; j < 256; j++) begin
                if (i - j >= 0 && i - j < 256) pair[i] += 1;
            end
        end
        sum = 0;
        for (int i = 0; i < TAPS; i++) begin
            weight[i] = 0;
            for (int j = 0; j < 256; j++) begin
                if (i - j >= 0 && i - j < 2 * 256 - 1) weight[i] += pair[i - j];
            end
            sum += weight[i];
        end
        $display("decimator_tb: %0d weights summing to %0d", TAPS, sum);
    endfunction

    // Apply the weights directly to the recorded bits, with zeros before the reset
    function automatic longint reference(int newest);
        longint sum = 0;
        int index;
        for (int j = 0; j < TAPS; j++) begin
            index = newest - LATENCY - j;
            if (index >= 0 && history[index % RING] === 1'b1) sum += weight[j];
        end
        return sum;
    endfunction

    // Step the xorshift generator
    function automatic logic next_random();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state[31];
    endfunction

    // Record each bit that the decimator samples
    always @(posedge dclk) begin
        if (!rst) begin
            history[bits % RING] = din;
            bits++;
        end
    end

    // Check the strobe after every bit and the word after every strobe
    always @(negedge dclk) begin
        logic   expect_strobe;
        longint expected;
        if (!rst && bits > 0) begin
            expect_strobe = ((bits - 1) % 256 == 255);
            if (strobe !== expect_strobe) begin
                if (strobe_errors < SHOWN)
                    $display("decimator_tb:   strobe %b after bit %0d, expected %b", strobe, bits - 1, expect_strobe);
                strobe_errors++;
            end
            if (expect_strobe) begin
                expected = reference(bits - 1);
                if (word !== expected[24:0] || expected > 64'd16777216) begin
                    if (word_errors < SHOWN)
                        $display("decimator_tb:   word %0d is %0d, expected %0d", words, word, expected);
                    word_errors++;
                end
                words++;
            end
        end
    end

    // Give the bit of a fixed pattern
    function automatic logic pattern_bit(source_t kind, int index, int length);
        case (kind)
            ONE:       return 1'b1;
            ALTERNATE: return index[0];
            OVERLOAD:  return (index < length / 2);
            RANDOM:    return next_random();
            default:   return 1'b0;
        endcase
    endfunction

    // Reset mid-word, then feed one stream and count its errors
    task automatic run_stream(string name, source_t kind, int count, real level, real amplitude);
        int length;
        length = count * 256 + 77;

        @(posedge dclk);
        #(150);
        rst = 1'b1;
        repeat (3) @(negedge dclk);
        #1;
        bits = 0;
        words = 0;
        word_errors = 0;
        strobe_errors = 0;
        source = kind;
        pattern = pattern_bit(kind, 0, length);
        u = level;
        rst = 1'b0;

        for (int k = 1; k < length; k++) begin
            @(negedge dclk);
            #1;
            pattern = pattern_bit(kind, k, length);
            u = level + amplitude * $sin(2.0 * PI * k / 1024.0);
        end
        @(posedge dclk);

        if (words != count) begin
            $display("decimator_tb:   %0d words seen, expected %0d", words, count);
            word_errors += (words > count) ? words - count : count - words;
        end
        failures += word_errors + strobe_errors;
        total_words += words;
        $display("decimator_tb: stream %s, %0d words, last word %0d, %0d wrong words, %0d wrong strobes",
                 name, words, word, word_errors, strobe_errors);
    endtask

    initial begin
        make_weights();

        run_stream("constant_zero", ZERO, 6, 0.0, 0.0);
        run_stream("constant_one", ONE, 6, 0.0, 0.0);
        run_stream("alternating", ALTERNATE, 6, 0.0, 0.0);
        run_stream("overload", OVERLOAD, 32, 0.0, 0.0);

        // Run the random stream at the fast mode's bit rate
        fast = 1'b1;
        run_stream("random_fast", RANDOM, 48, 0.0, 0.0);
        fast = 1'b0;

        run_stream("model_sine", MODEL, 48, 0.0, 0.5);
        run_stream("model_dc_zero", MODEL, 16, 0.0, 0.0);
        run_stream("model_dc_positive", MODEL, 16, 0.5, 0.0);
        run_stream("model_dc_negative", MODEL, 16, -0.7, 0.0);

        $display("decimator_tb: %0d words checked, %0d failures", total_words, failures);
        $display("RESULT failures %0d", failures);
        $finish;
    end

endmodule
