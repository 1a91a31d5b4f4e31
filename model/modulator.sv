// Modulator real-number model

`timescale 1ns / 1ps

module modulator_model (
    input  logic clk,
    input  logic rst,
    input  real  u,
    output logic d,
    output real  v1,
    output real  v2
);

    // Loop parameters, ideal unless given as plusargs
    real w_in1 = 0.25;
    real w_dac1 = -0.25;
    real w_in2 = 0.5;
    real w_dac2 = -0.25;
    real leak1 = 1.0;
    real leak2 = 1.0;
    real swing1 = 1.0e9;
    real swing2 = 1.0e9;
    real settle1 = 0.0;
    real settle2 = 0.0;
    real slew1 = 1.0e30;
    real slew2 = 1.0e30;
    real comp_offset = 0.0;
    real comp_hyst = 0.0;
    real noise1 = 0.0;
    real noise2 = 0.0;
    real fs = 1.024e6;
    real vref = 1.0;
    longint unsigned seed = 64'd1;

    real t_int;
    real tau1;
    real tau2;
    logic [63:0] random_state;

    initial begin
        void'($value$plusargs("w_in1=%f", w_in1));
        void'($value$plusargs("w_dac1=%f", w_dac1));
        void'($value$plusargs("w_in2=%f", w_in2));
        void'($value$plusargs("w_dac2=%f", w_dac2));
        void'($value$plusargs("leak1=%f", leak1));
        void'($value$plusargs("leak2=%f", leak2));
        void'($value$plusargs("swing1=%f", swing1));
        void'($value$plusargs("swing2=%f", swing2));
        void'($value$plusargs("settle1=%f", settle1));
        void'($value$plusargs("settle2=%f", settle2));
        void'($value$plusargs("slew1=%f", slew1));
        void'($value$plusargs("slew2=%f", slew2));
        void'($value$plusargs("comp_offset=%f", comp_offset));
        void'($value$plusargs("comp_hyst=%f", comp_hyst));
        void'($value$plusargs("noise1=%f", noise1));
        void'($value$plusargs("noise2=%f", noise2));
        void'($value$plusargs("fs=%f", fs));
        void'($value$plusargs("seed=%d", seed));

        // Integration phase: half a period less the non-overlap and delayed edges
        t_int = 0.5 / fs - 10.0e-9;
        tau1 = settle1 > 0.0 ? -t_int / $ln(settle1) : 0.0;
        tau2 = settle2 > 0.0 ? -t_int / $ln(settle2) : 0.0;

        // Weights were read at the end of the phase, so undo the reference step's settling error
        w_in1 = w_in1 / (1.0 - settle1);
        w_dac1 = w_dac1 / (1.0 - settle1);
        w_in2 = w_in2 / (1.0 - settle2);
        w_dac2 = w_dac2 / (1.0 - settle2);
        random_state = seed == 0 ? 64'd1 : seed;
    end

    // Uniform number in (0, 1] from xorshift64*
    function automatic real uniform();
        logic [63:0] product;
        random_state = random_state ^ (random_state >> 12);
        random_state = random_state ^ (random_state << 25);
        random_state = random_state ^ (random_state >> 27);
        product = random_state * 64'h2545F4914F6CDD1D;
        return (real'(product >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    // Standard normal number by Box-Muller
    function automatic real normal();
        real radius;
        real angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 6.283185307179586 * uniform();
        return radius * $cos(angle);
    endfunction

    // Step reached in the integration phase: slewing, then exponential settling
    function automatic real settled(input real step, input real tau, input real slew);
        real size;
        real t_slew;
        size = step < 0.0 ? -step : step;
        if (tau <= 0.0)
            return size <= slew * t_int ? step : step / size * slew * t_int;
        if (size <= slew * tau)
            return step * (1.0 - $exp(-t_int / tau));
        t_slew = size / slew - tau;
        if (t_slew >= t_int)
            return step / size * slew * t_int;
        return step / size * (size - slew * tau * $exp(-(t_int - t_slew) / tau));
    endfunction

    function automatic real clip(input real value, input real limit);
        return value > limit ? limit : (value < -limit ? -limit : value);
    endfunction

    // One cycle: both integrators take the bit held from the last decision, then the comparator decides
    real bit_value;
    real next1;
    real next2;
    real threshold;
    always @(posedge clk) begin
        if (rst) begin
            v1 <= 0.0;
            v2 <= 0.0;
            d <= 1'b0;
        end else begin
            bit_value = d ? vref : -vref;
            next1 = leak1 * v1 + settled(w_in1 * (u + noise1 * normal()) + w_dac1 * bit_value, tau1, slew1);
            next2 = leak2 * v2 + settled(w_in2 * (v1 + noise2 * normal()) + w_dac2 * bit_value, tau2, slew2);
            next1 = clip(next1, swing1);
            next2 = clip(next2, swing2);
            threshold = comp_offset + (d ? -0.5 : 0.5) * comp_hyst;
            v1 <= next1;
            v2 <= next2;
            d <= next2 > threshold;
        end
    end

endmodule
