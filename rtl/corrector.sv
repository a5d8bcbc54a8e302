// Pole estimate from the trim counts and the corrected output Y of the dual-quantization loop.
`timescale 1ns / 1ps

module corrector (
    input  logic               CLK,
    input  logic               RST_N,
    input  logic [6:0]         THERM,        // flash thermometer, comparator 0 lowest
    input  logic               TRIM_ACTIVE,  // sequencer TEN
    input  logic [8:0]         TRIM_PLUS,
    input  logic [8:0]         TRIM_MINUS,
    input  logic               TRIM_DONE,
    input  logic               TRIM_FAIL,
    input  logic [8:0]         HOST_DATA,
    input  logic               HOST_SELECT,  // 0 for N+, 1 for N-
    input  logic               HOST_WRITE,
    output logic               V1,
    output logic [2:0]         V3,           // number of ones, V3 = code - 3.5
    output logic signed [20:0] Y,            // 16 fraction bits
    output logic               BETA_VALID
);

    localparam logic [8:0] COUNT_MIN = 9'd8;
    localparam logic [8:0] COUNT_MAX = 9'd510;

    // Fractions carry 32 bits below the binary point.
    localparam logic [31:0] DIVIDEND = 32'h934b_108a;  // 2 ln(4/3)
    localparam logic [31:0] SIXTH = 32'h2aaa_aaab;
    localparam logic [31:0] HALF = 32'h8000_0000;
    localparam logic [32:0] ONE = 33'h1_0000_0000;

    typedef enum logic [2:0] {
        IDLE,
        DIVIDE,
        SIXTH_TERM,
        SECOND_ORDER,
        THIRD_ORDER,
        SQUARE
    } phase_t;

    // RESET SYNCHRONIZER
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // HOST REGISTERS
    // HOST_WRITE comes from the host's own clock, so it passes two flops and the load takes
    // its rising edge. HOST_DATA and HOST_SELECT are sampled as they are and must be held
    // while HOST_WRITE is high. Both registers reset to 0, which is out of range, so no
    // estimate is made from them until both have been written.
    logic [2:0] write_sync;
    logic       host_load;
    logic [8:0] host_plus, host_minus;
    logic       use_host;

    assign host_load = write_sync[1] && !write_sync[2];

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            write_sync <= 3'b000;
            host_plus <= '0;
            host_minus <= '0;
            use_host <= 1'b0;
        end else begin
            write_sync <= {write_sync[1:0], HOST_WRITE};
            if (host_load) begin
                if (HOST_SELECT) host_minus <= HOST_DATA;
                else host_plus <= HOST_DATA;
            end

            // A trim in progress wins over host writes, and its result stays selected after it.
            if (TRIM_ACTIVE) use_host <= 1'b0;
            else if (host_load) use_host <= 1'b1;
        end
    end

    // SOURCE
    function automatic logic in_range(input logic [8:0] count);
        return count >= COUNT_MIN && count <= COUNT_MAX;
    endfunction

    logic       host_ok, trim_ok, target_ok;
    logic [9:0] target_sum;

    assign host_ok = in_range(host_plus) && in_range(host_minus);
    assign trim_ok = TRIM_DONE && !TRIM_FAIL && in_range(TRIM_PLUS) && in_range(TRIM_MINUS);
    assign target_ok = use_host ? host_ok : trim_ok;
    assign target_sum = use_host ? {1'b0, host_plus} + {1'b0, host_minus}
                                 : {1'b0, TRIM_PLUS} + {1'b0, TRIM_MINUS};

    // POLE ESTIMATE
    // x = 2 ln(4/3) / (N+ + N-) by restoring division, then beta = x - x^2/2 + x^3/6 and
    // (1 - beta)^2 by three shift-add products each. Every step takes 32 cycles.
    phase_t      phase;
    logic [4:0]  step;
    logic [9:0]  divisor;       // count sum in use, 0 when none
    logic [9:0]  remainder;
    logic [31:0] operand;
    logic [31:0] factor;
    logic [31:0] product;
    logic [31:0] beta_estimate;
    logic [32:0] pole;          // 1 - beta
    logic [32:0] pole_square;
    logic        coefficients_valid;

    logic [10:0] trial;
    logic        fits;
    logic [9:0]  remainder_next;
    logic [31:0] quotient_next;
    logic [32:0] accumulate;
    logic [31:0] product_next;

    assign trial = {remainder, DIVIDEND[step]};
    assign fits = trial >= {1'b0, divisor};
    assign remainder_next = fits ? 10'(trial - {1'b0, divisor}) : trial[9:0];
    assign quotient_next = {operand[30:0], fits};
    assign accumulate = {1'b0, product} + (factor[0] ? {1'b0, operand} : 33'd0);
    assign product_next = accumulate[32:1];

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            phase <= IDLE;
            step <= '0;
            divisor <= '0;
            remainder <= '0;
            operand <= '0;
            factor <= '0;
            product <= '0;
            beta_estimate <= '0;
            pole <= ONE;
            pole_square <= ONE;
            coefficients_valid <= 1'b0;
        end else if (!target_ok || target_sum != divisor) begin
            if (target_ok) begin
                phase <= DIVIDE;
                divisor <= target_sum;
            end else begin
                phase <= IDLE;
                divisor <= '0;
            end
            step <= 5'd31;
            remainder <= '0;
            operand <= '0;
            product <= '0;
            beta_estimate <= '0;
            pole <= ONE;
            pole_square <= ONE;
            coefficients_valid <= 1'b0;
        end else if (phase != IDLE) begin
            step <= step - 1'b1;
            if (phase == DIVIDE) begin
                remainder <= remainder_next;
                operand <= quotient_next;
            end else begin
                product <= product_next;
                factor <= factor >> 1;
            end

            if (step == 0) begin
                product <= '0;
                case (phase)
                    DIVIDE: begin
                        phase <= SIXTH_TERM;
                        factor <= SIXTH;
                    end
                    SIXTH_TERM: begin
                        phase <= SECOND_ORDER;
                        factor <= HALF - product_next;
                    end
                    SECOND_ORDER: begin
                        phase <= THIRD_ORDER;
                        factor <= 32'(ONE - {1'b0, product_next});
                    end
                    THIRD_ORDER: begin
                        phase <= SQUARE;
                        beta_estimate <= product_next;
                        operand <= 32'(ONE - {1'b0, product_next});
                        factor <= 32'(ONE - {1'b0, product_next});
                    end
                    SQUARE: begin
                        phase <= IDLE;
                        pole <= {1'b0, operand};
                        pole_square <= {1'b0, product_next};
                        coefficients_valid <= 1'b1;
                    end
                    default: phase <= IDLE;
                endcase
            end
        end
    end

    // FLASH SAMPLE
    logic [6:0] therm_held;
    logic       sampled;         // low until the first sample after reset
    logic [2:0] ones;
    logic signed [4:0] error_now;        // 2 (V1 - V3)
    logic signed [4:0] error_last, error_before;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            therm_held <= '0;
            sampled <= 1'b0;
        end else begin
            therm_held <= THERM;
            sampled <= 1'b1;
        end
    end

    // Ones are counted, so a bubble moves V3 by one level and no more.
    always_comb begin
        ones = '0;
        for (int i = 0; i < 7; i++) ones = ones + {2'b00, therm_held[i]};
    end

    assign error_now = (therm_held[3] ? 5'sd9 : 5'sd5) - $signed({1'b0, ones, 1'b0});

    // OUTPUT
    // Y = V3 + 2p e[n-1] - p^2 e[n-2] with p = 1 - beta and e = V1 - V3, summed with 33
    // fraction bits and rounded to 16.
    logic signed [39:0] level_term, pole_term, square_term, total;

    assign level_term = $signed({1'b0, ones, 1'b0}) - 40'sd7;
    assign pole_term = $signed({1'b0, pole}) * error_last;
    assign square_term = $signed({1'b0, pole_square}) * error_before;
    assign total = (level_term <<< 32) + (pole_term <<< 1) - square_term + 40'sd65536;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            error_last <= '0;
            error_before <= '0;
            V1 <= 1'b0;
            V3 <= '0;
            Y <= '0;
            BETA_VALID <= 1'b0;
        end else if (sampled) begin
            error_last <= error_now;
            error_before <= error_last;
            V1 <= therm_held[3];
            V3 <= ones;
            Y <= total[37:17];
            BETA_VALID <= coefficients_valid;
        end
    end

endmodule
