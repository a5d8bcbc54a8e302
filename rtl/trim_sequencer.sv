// Trim sequencer and discharge counters for the first integrator.
`timescale 1ns / 1ps

module trim_sequencer #(
    parameter int WAIT = 64,
    // The two forced transfers leave INT1 short of Vref by the transfer gain error and half a
    // cycle of the first transfer's decay, S = 3.5 + 2Cp/Cf cycles of decay (4.6 to 4.9 measured
    // on transistors), and the count of held samples above 0.75 Vref rounds up by half a count.
    // N = preset + N_true - S + 0.5 then needs a preset of S - 0.5, about 4 for either sign.
    parameter int PRESET_PLUS = 4,
    parameter int PRESET_MINUS = 4,
    parameter int CHOP_PERIOD = 0,     // cycles between chopper swaps, 0 keeps the chopper off
    parameter int VALID_DELAY = 16
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TRIM_START,
    input  logic       TRIMCMP,     // trim comparator Q, strobed late in the previous phase 1
    output logic       TEN,
    output logic       SGN,
    output logic       SEN1,
    output logic       SEN2,
    output logic       RST1,
    output logic       RST2,
    output logic       CHOP,
    output logic       FORCE,
    output logic       FSIGN,
    output logic       DOFF,
    output logic [8:0] N_PLUS,
    output logic [8:0] N_MINUS,
    output logic       TRIM_DONE,
    output logic       TRIM_FAIL,
    output logic       TRIM_VALID
);

    localparam logic [8:0] COUNT_MAX = 9'd511;
    localparam logic [8:0] COUNT_MIN = 9'd8;
    localparam int LONGEST = (WAIT > VALID_DELAY) ? ((WAIT > CHOP_PERIOD) ? WAIT : CHOP_PERIOD)
                                                  : ((VALID_DELAY > CHOP_PERIOD) ? VALID_DELAY : CHOP_PERIOD);
    localparam int TIMER_BITS = $clog2(LONGEST + 1);
    localparam logic [TIMER_BITS-1:0] WAIT_LAST = WAIT - 1;
    localparam logic [TIMER_BITS-1:0] CHOP_LAST = (CHOP_PERIOD > 0) ? CHOP_PERIOD - 1 : 0;
    localparam logic [TIMER_BITS-1:0] VALID_LAST = VALID_DELAY - 1;
    localparam logic [TIMER_BITS-1:0] CHARGE_LAST = 1;  // two forced transfers
    localparam logic [8:0] PLUS_START = PRESET_PLUS;
    localparam logic [8:0] MINUS_START = PRESET_MINUS;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        HOLD,
        CLEAR,
        CHARGE,
        COUNT,
        LEAVE
    } state_t;

    state_t                state, state_next;
    logic [TIMER_BITS-1:0] timer, timer_next;
    logic [TIMER_BITS-1:0] chop_timer, chop_timer_next;
    logic                  minus, minus_next;
    logic [1:0]            reset_sync;
    logic                  reset_n;
    logic [1:0]            start_sync;
    logic                  start_seen;
    logic                  start;
    logic [8:0]            plus_next, minus_count_next;
    logic                  done_next, fail_next, valid_next;
    logic                  chop_next;
    logic                  normal_next, trim_next;

    // SYNCHRONIZERS
    // RST_N and TRIM_START may come from another clock domain. Reset asserts at once and is
    // released on the second rising edge after RST_N rises, and a TRIM_START edge reaches the
    // state logic two cycles after the pin.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];
    assign start = start_sync[1] && !start_seen;

    assign normal_next = state_next == IDLE || state_next == SETTLE;
    assign trim_next = !normal_next && state_next != LEAVE;

    // NEXT STATE
    always_comb begin
        state_next = state;
        timer_next = timer;
        chop_timer_next = chop_timer;
        minus_next = minus;
        chop_next = CHOP;
        plus_next = N_PLUS;
        minus_count_next = N_MINUS;
        done_next = TRIM_DONE;
        fail_next = TRIM_FAIL;
        valid_next = TRIM_VALID;

        case (state)
            IDLE, SETTLE: begin
                if (state == SETTLE) begin
                    if (timer == 0) begin
                        state_next = IDLE;
                        valid_next = 1'b1;
                    end else begin
                        timer_next = timer - 1'b1;
                    end
                end
                if (start) begin
                    state_next = HOLD;
                    timer_next = WAIT_LAST;
                    minus_next = 1'b0;
                    plus_next = '0;
                    minus_count_next = '0;
                    done_next = 1'b0;
                    fail_next = 1'b0;
                    valid_next = 1'b0;
                end
            end

            HOLD: begin
                if (timer == 0) state_next = CLEAR;
                else timer_next = timer - 1'b1;
            end

            CLEAR: begin
                state_next = CHARGE;
                timer_next = CHARGE_LAST;
            end

            CHARGE: begin
                if (timer == 0) begin
                    state_next = COUNT;
                    chop_timer_next = CHOP_LAST;
                    chop_next = 1'b0;
                    if (minus) minus_count_next = MINUS_START;
                    else plus_next = PLUS_START;
                end else begin
                    timer_next = timer - 1'b1;
                end
            end

            // The first sample taken here is the compare strobed in the first
            // discharge cycle (FORCE = 0), which sees the precharged level
            // before any decay. Each sample of 1 adds one and the first 0 ends
            // the run, so N = preset + number of held samples above 0.75 Vref.
            COUNT: begin
                if (CHOP_PERIOD == 0) begin
                    chop_next = 1'b0;
                end else if (chop_timer == 0) begin
                    chop_next = !CHOP;
                    chop_timer_next = CHOP_LAST;
                end else begin
                    chop_timer_next = chop_timer - 1'b1;
                end
                if (TRIMCMP && (minus ? N_MINUS : N_PLUS) != COUNT_MAX) begin
                    if (minus) minus_count_next = N_MINUS + 1'b1;
                    else plus_next = N_PLUS + 1'b1;
                end
                if (!TRIMCMP || (minus ? minus_count_next : plus_next) == COUNT_MAX) begin
                    chop_next = 1'b0;
                    if (minus) begin
                        state_next = LEAVE;
                        done_next = 1'b1;
                        fail_next = (N_PLUS < COUNT_MIN) || (N_PLUS == COUNT_MAX)
                                 || (minus_count_next < COUNT_MIN) || (minus_count_next == COUNT_MAX);
                    end else begin
                        state_next = CLEAR;
                        minus_next = 1'b1;
                    end
                end
            end

            LEAVE: begin
                state_next = SETTLE;
                timer_next = VALID_LAST;
                minus_next = 1'b0;
            end

            default: state_next = IDLE;
        endcase
    end

    // REGISTERS
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            timer <= '0;
            chop_timer <= '0;
            minus <= 1'b0;
            start_sync <= 2'b00;
            start_seen <= 1'b0;
            TEN <= 1'b0;
            SGN <= 1'b0;
            SEN1 <= 1'b1;
            SEN2 <= 1'b1;
            RST1 <= 1'b1;
            RST2 <= 1'b1;
            CHOP <= 1'b0;
            FORCE <= 1'b0;
            FSIGN <= 1'b0;
            DOFF <= 1'b0;
            N_PLUS <= '0;
            N_MINUS <= '0;
            TRIM_DONE <= 1'b0;
            TRIM_FAIL <= 1'b0;
            TRIM_VALID <= 1'b0;
        end else begin
            state <= state_next;
            timer <= timer_next;
            chop_timer <= chop_timer_next;
            minus <= minus_next;
            start_sync <= {start_sync[0], TRIM_START};
            start_seen <= start_sync[1];
            CHOP <= chop_next;
            N_PLUS <= plus_next;
            N_MINUS <= minus_count_next;
            TRIM_DONE <= done_next;
            TRIM_FAIL <= fail_next;
            TRIM_VALID <= valid_next;

            // Control outputs follow the state they enter.
            TEN <= trim_next;
            SGN <= minus_next && trim_next && state_next != HOLD;
            SEN1 <= normal_next;
            SEN2 <= normal_next;
            RST1 <= state_next == CLEAR || state_next == LEAVE;
            RST2 <= !normal_next;
            FORCE <= state_next == CHARGE;
            FSIGN <= minus_next && state_next == CHARGE;
            DOFF <= !normal_next && state_next != CHARGE;
        end
    end

endmodule
