// Self-checking testbench for the trim sequencer with a behavioural integrator and trim comparator.
`timescale 1ns / 1ps

module trim_sequencer_tb #(
    parameter int CHOP_PERIOD = 0
);

    localparam real PERIOD = 195.3125;
    localparam int WAIT = 64;
    localparam int PRESET_PLUS = 4;
    localparam int PRESET_MINUS = 4;
    localparam int VALID_DELAY = 16;
    localparam int COUNT_MAX = 511;
    localparam int SYNC_STAGES = 2;

    logic       CLK = 1'b0;
    logic       RST_N;
    logic       TRIM_START = 1'b0;
    logic       TRIMCMP = 1'b0;
    logic       TEN, SGN, SEN1, SEN2, RST1, RST2, CHOP, FORCE, FSIGN, DOFF;
    logic [8:0] N_PLUS, N_MINUS;
    logic       TRIM_DONE, TRIM_FAIL, TRIM_VALID;

    int failures = 0;
    int unknown_outputs = 0;
    bit reset_seen = 1'b0;

    trim_sequencer #(
        .WAIT(WAIT),
        .PRESET_PLUS(PRESET_PLUS),
        .PRESET_MINUS(PRESET_MINUS),
        .CHOP_PERIOD(CHOP_PERIOD),
        .VALID_DELAY(VALID_DELAY)
    ) dut (.*);

    always #(PERIOD / 2) CLK = !CLK;

    // INTEGRATOR AND COMPARATOR MODEL
    // Held output in units of Vref. Phase 1 holds it and the trim comparator
    // is strobed late in phase 1; phase 2 transfers v <- (1 - beta) v + 0.5 (u - d).
    real beta = 0.0;
    real held = 0.0;
    real input_level = 0.0;

    always @(posedge CLK) begin
        #(PERIOD * 0.4);
        if (TEN) TRIMCMP <= SGN ? (held < -0.75) : (held > 0.75);
    end

    always @(negedge CLK) begin
        real feedback;
        real sample;
        feedback = DOFF ? 0.0 : (FORCE ? (FSIGN ? 1.0 : -1.0) : (held >= 0.0 ? 1.0 : -1.0));
        sample = SEN1 ? input_level : 0.0;
        if (RST1) held = 0.0;
        else held = (1.0 - beta) * held + 0.5 * (sample - feedback);
    end

    // UNKNOWN OUTPUTS
    always @(negedge CLK) begin
        if (reset_seen && $isunknown({TEN, SGN, SEN1, SEN2, RST1, RST2, CHOP, FORCE, FSIGN, DOFF,
                                      N_PLUS, N_MINUS, TRIM_DONE, TRIM_FAIL, TRIM_VALID})) begin
            unknown_outputs++;
            $display("%0t: unknown output", $time);
        end
    end

    // CHECKS
    task automatic fail(input string what);
        failures++;
        $display("%0t: FAIL %s", $time, what);
    endtask

    task automatic expect_controls(input string step, input bit ten, input bit sgn, input bit sen,
                                   input bit rst1, input bit rst2, input bit force_dac,
                                   input bit fsign, input bit doff, input bit chop);
        if ({TEN, SGN, SEN1, SEN2, RST1, RST2, FORCE, FSIGN, DOFF, CHOP}
            !== {ten, sgn, sen, sen, rst1, rst2, force_dac, fsign, doff, chop})
            fail($sformatf("%s: TEN SGN SEN1 SEN2 RST1 RST2 FORCE FSIGN DOFF CHOP = %b%b%b%b%b%b%b%b%b%b",
                           step, TEN, SGN, SEN1, SEN2, RST1, RST2, FORCE, FSIGN, DOFF, CHOP));
    endtask

    task automatic expect_normal(input string step);
        expect_controls(step, 0, 0, 1, 0, 0, 0, 0, 0, 0);
    endtask

    task automatic next_cycle;
        @(posedge CLK);
        #1;
    endtask

    // Reset must hold until the synchronizer lets it go, and no longer.
    task automatic release_reset(input string step);
        @(negedge CLK) RST_N = 1'b1;
        repeat (SYNC_STAGES) begin
            next_cycle();
            if (RST1 !== 1'b1 || RST2 !== 1'b1 || TEN !== 1'b0)
                fail($sformatf("%s: reset released before its synchronizer", step));
        end
        next_cycle();
        expect_normal(step);
    endtask

    // Compares seen above the threshold before the first one below it, from
    // v0 (1 - beta)^j with v0 = 0.5 + 0.5 (1 - beta) after two forced transfers.
    function automatic int expected_count(input real pole, input int preset);
        real start_level;
        real runs;
        int held_compares;
        if (pole <= 0.0) return COUNT_MAX;
        start_level = 0.5 + 0.5 * (1.0 - pole);
        runs = $ln(0.75 / start_level) / $ln(1.0 - pole);
        held_compares = $rtoi(runs);
        if (real'(held_compares) < runs) held_compares++;
        if (held_compares < 0) held_compares = 0;
        return (preset + held_compares > COUNT_MAX) ? COUNT_MAX : preset + held_compares;
    endfunction

    // One whole trim, checked cycle by cycle against the sequence it must follow.
    task automatic run_trim(input real pole, input bit hold_start);
        int plus_expected;
        int minus_expected;
        int expected[2];
        int discharge;
        bit fail_expected;
        beta = pole;
        plus_expected = expected_count(pole, PRESET_PLUS);
        minus_expected = expected_count(pole, PRESET_MINUS);
        expected[0] = plus_expected;
        expected[1] = minus_expected;
        fail_expected = plus_expected < 8 || plus_expected == COUNT_MAX
                     || minus_expected < 8 || minus_expected == COUNT_MAX;

        // A request one cycle wide must pass the synchronizer, and the trim starts exactly
        // SYNC_STAGES cycles after it is first sampled.
        @(negedge CLK) TRIM_START = 1'b1;
        next_cycle();
        if (!hold_start) TRIM_START = 1'b0;
        repeat (SYNC_STAGES) begin
            expect_normal("start in synchronizer");
            next_cycle();
        end

        for (int i = 0; i < WAIT; i++) begin
            expect_controls($sformatf("wait %0d", i), 1, 0, 0, 0, 1, 0, 0, 1, 0);
            if (TRIM_DONE !== 1'b0 || TRIM_VALID !== 1'b0) fail("flags not cleared in trim");
            next_cycle();
        end

        for (int sign = 0; sign < 2; sign++) begin
            expect_controls($sformatf("reset %0d", sign), 1, sign, 0, 1, 1, 0, 0, 1, 0);
            next_cycle();
            for (int i = 0; i < 2; i++) begin
                expect_controls($sformatf("force %0d.%0d", sign, i), 1, sign, 0, 0, 1, 1, sign, 0, 0);
                next_cycle();
            end
            discharge = expected[sign] - (sign ? PRESET_MINUS : PRESET_PLUS) + 1;
            if (expected[sign] == COUNT_MAX) discharge--;
            for (int j = 0; j < discharge; j++) begin
                expect_controls($sformatf("discharge %0d.%0d", sign, j), 1, sign, 0, 0, 1, 0, 0, 1,
                                CHOP_PERIOD == 0 ? 0 : (j / CHOP_PERIOD) % 2);
                next_cycle();
            end
        end

        expect_controls("exit", 0, 0, 0, 1, 1, 0, 0, 1, 0);
        if (N_PLUS !== 9'(plus_expected))
            fail($sformatf("N_PLUS = %0d, expected %0d", N_PLUS, plus_expected));
        if (N_MINUS !== 9'(minus_expected))
            fail($sformatf("N_MINUS = %0d, expected %0d", N_MINUS, minus_expected));
        if (TRIM_DONE !== 1'b1) fail("TRIM_DONE not set at exit");
        if (TRIM_FAIL !== fail_expected) fail($sformatf("TRIM_FAIL = %b, expected %b", TRIM_FAIL, fail_expected));
        $display("beta %.4f: N_PLUS %0d (%0d), N_MINUS %0d (%0d), TRIM_FAIL %b",
                 pole, N_PLUS, plus_expected, N_MINUS, minus_expected, TRIM_FAIL);
        next_cycle();

        for (int i = 0; i < VALID_DELAY; i++) begin
            expect_normal($sformatf("settle %0d", i));
            if (TRIM_VALID !== 1'b0) fail("TRIM_VALID early");
            next_cycle();
        end
        if (TRIM_VALID !== 1'b1) fail("TRIM_VALID not set");
        if (TRIM_DONE !== 1'b1) fail("TRIM_DONE lost");
        repeat (4) begin
            expect_normal("after trim");
            next_cycle();
        end
        TRIM_START = 1'b0;
    endtask

    // SEQUENCE
    initial begin
        #1 RST_N = 1'b0;
        #(PERIOD * 0.3);
        reset_seen = 1'b1;
        if (RST1 !== 1'b1 || RST2 !== 1'b1) fail("integrators not reset during RST_N low");
        repeat (3) next_cycle();
        if (RST1 !== 1'b1 || RST2 !== 1'b1) fail("integrators not held in reset");
        release_reset("after reset");
        if (N_PLUS !== 0 || N_MINUS !== 0 || TRIM_DONE || TRIM_FAIL || TRIM_VALID) fail("results after reset");

        // 32 dB gain, counts near 24
        run_trim(0.0125, 1'b0);

        // Level request, and a re-trim with a low count
        run_trim(0.1, 1'b1);
        repeat (3) begin
            expect_normal("level held");
            next_cycle();
        end

        // No decay: both counters saturate
        run_trim(0.0, 1'b0);

        // Reset in the middle of a trim
        beta = 0.0125;
        @(negedge CLK) TRIM_START = 1'b1;
        repeat (WAIT + 10) next_cycle();
        TRIM_START = 1'b0;
        #(PERIOD * 0.3) RST_N = 1'b0;
        #1;
        if (RST1 !== 1'b1 || RST2 !== 1'b1 || TEN !== 1'b0 || FORCE !== 1'b0 || DOFF !== 1'b0)
            fail("asynchronous reset in trim");
        release_reset("reset in trim");
        if (TRIM_DONE !== 1'b0 || TRIM_VALID !== 1'b0) fail("flags after reset in trim");
        run_trim(0.025, 1'b0);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0) $fatal(1, "trim sequencer testbench failed");
        $finish;
    end

endmodule
