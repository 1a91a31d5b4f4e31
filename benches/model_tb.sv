// Model testbench: tone, DC or overload record of the real-number modulator

`timescale 1ns / 1ps

module model_tb;

    logic clk = 1'b0;
    logic rst = 1'b1;
    real u = 0.0;
    logic d;
    real v1;
    real v2;

    modulator_model dut (
        .clk(clk),
        .rst(rst),
        .u(u),
        .d(d),
        .v1(v1),
        .v2(v2)
    );

    real amplitude = 0.0;
    real offset = 0.0;
    real overload = 0.0;
    real overload_offset = 0.0;
    real bound1 = 0.0;
    real bound2 = 0.0;
    int tone_bin = 0;
    int points = 65536;
    int cycles = 65536;
    int overload_cycles = 0;
    string bits_name = "bits.txt";

    int bits_file;
    int last_outside;
    real level;
    real peak1 [2];
    real trough1 [2];
    real peak2 [2];
    real trough2 [2];

    task automatic tick();
        #5 clk = 1'b1;
        #5 clk = 1'b0;
    endtask

    initial begin
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("overload=%f", overload));
        void'($value$plusargs("overload_offset=%f", overload_offset));
        void'($value$plusargs("bound1=%f", bound1));
        void'($value$plusargs("bound2=%f", bound2));
        void'($value$plusargs("tone_bin=%d", tone_bin));
        void'($value$plusargs("points=%d", points));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("overload_cycles=%d", overload_cycles));
        void'($value$plusargs("bits=%s", bits_name));
        bits_file = $fopen(bits_name, "w");
        if (bits_file == 0) begin
            $display("error: cannot write %s", bits_name);
            $fatal(1);
        end
        for (int section = 0; section < 2; section++) begin
            peak1[section] = 0.0;
            trough1[section] = 0.0;
            peak2[section] = 0.0;
            trough2[section] = 0.0;
        end
        last_outside = -1;

        // Hold reset for 8 cycles, as the pin must be
        repeat (8) tick();
        rst = 1'b0;

        // Run the record, the overload section first when there is one
        for (int n = 0; n < overload_cycles + cycles; n++) begin
            int section;
            section = n < overload_cycles ? 0 : 1;
            level = section == 0 ? overload : amplitude;
            u = (section == 0 ? overload_offset : offset) + level * $sin(6.283185307179586 * tone_bin * (n % points) / points);
            tick();
            $fwrite(bits_file, "%0d\n", d);
            if (v1 > peak1[section]) peak1[section] = v1;
            if (v1 < trough1[section]) trough1[section] = v1;
            if (v2 > peak2[section]) peak2[section] = v2;
            if (v2 < trough2[section]) trough2[section] = v2;
            if (section == 1 && bound1 > 0.0 && (v1 > bound1 || v1 < -bound1 || v2 > bound2 || v2 < -bound2))
                last_outside = n - overload_cycles;
        end
        $fclose(bits_file);

        // Report the state extremes and the recovery
        if (overload_cycles > 0)
            $display("overload: v1 %.4f to %.4f, v2 %.4f to %.4f", trough1[0], peak1[0], trough2[0], peak2[0]);
        $display("record: v1 %.4f to %.4f, v2 %.4f to %.4f", trough1[1], peak1[1], trough2[1], peak2[1]);
        if (bound1 > 0.0)
            $display("recovery_cycles = %0d", last_outside + 1);
        $display("done: %0d bits in %s", overload_cycles + cycles, bits_name);
        $finish;
    end

endmodule
