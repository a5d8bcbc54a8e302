// Self-checking testbench for the corrector in the digital top, against recorded runs of the ideal loop.
`timescale 1ns / 1ps

module corrector_tb #(
    parameter string CASE_FOLDER = "tests/cases"
);

    localparam real PERIOD = 195.3125;
    localparam int SYNC_STAGES = 2;
    localparam int ROWS = 2048;
    localparam int CASES = 4;
    localparam int HOST = 0;
    localparam int TRIM = 1;
    localparam int WIDE = 2;
    localparam int BUBBLES = 3;              // host counts, with bubbles in the codes
    localparam int ESTIMATE_CYCLES = 200;   // longest wait for BETA_VALID after the counts change

    // Y is rounded to 2^-16, and the pole estimate stays within 2e-6 of the closed form, which
    // moves Y by at most |2e| (5) times 2e-6 beta, under 0.05 LSB. 0.6 LSB holds both.
    localparam real Y_LSB = 1.0 / 65536.0;
    localparam real TOLERANCE = 0.6 * Y_LSB;
    localparam real BETA_LIMIT = 1e-4;

    logic               CLK = 1'b0;
    logic               RST_N = 1'b0;
    logic               TRIM_START = 1'b0;
    logic               TRIMCMP = 1'b0;
    logic [6:0]         THERM = 7'b0000111;
    logic [8:0]         HOST_DATA = '0;
    logic               HOST_SELECT = 1'b0;
    logic               HOST_WRITE = 1'b0;
    logic               TEN, SGN, SEN1, SEN2, RST1, RST2, CHOP, FORCE, FSIGN, DOFF;
    logic [8:0]         N_PLUS, N_MINUS;
    logic               TRIM_DONE, TRIM_FAIL, TRIM_VALID;
    logic               V1;
    logic [2:0]         V3;
    logic signed [20:0] Y;
    logic               BETA_VALID;

    int failures = 0;
    int unknown_outputs = 0;
    bit reset_seen = 1'b0;

    modulator_logic dut (.*);

    always #(PERIOD / 2) CLK = !CLK;

    // CHECKS
    task automatic fail(input string what);
        failures++;
        $display("%0t: FAIL %s", $time, what);
    endtask

    // Reduction XOR is X for any X or Z bit. Icarus 13's $isunknown read 1 on this concatenation
    // of nets with every bit known, so it is not used here.
    always @(negedge CLK) begin
        if (reset_seen && (^{TEN, SGN, SEN1, SEN2, RST1, RST2, CHOP, FORCE, FSIGN, DOFF,
                              N_PLUS, N_MINUS, TRIM_DONE, TRIM_FAIL, TRIM_VALID,
                              V1, V3, Y, BETA_VALID}) === 1'bx) begin
            unknown_outputs++;
            $display("%0t: unknown output", $time);
        end
    end

    // RECORDED CASES
    string      names[CASES] = '{"corrector_host", "corrector_trim", "corrector_wide", "corrector_bubbles"};
    logic [6:0] therm_rows[CASES][ROWS];
    int         v1_rows[CASES][ROWS];
    real        v3_rows[CASES][ROWS];
    real        trimmed_rows[CASES][ROWS];
    real        untrimmed_rows[CASES][ROWS];
    int         case_plus[CASES];
    int         case_minus[CASES];

    task automatic load_case(input int which);
        int file;
        int rows;
        int counts_read;
        string line;
        string path;
        logic [6:0] bits;
        int v1_value;
        real v3_value, trimmed, untrimmed;
        path = {CASE_FOLDER, "/", names[which], ".txt"};
        file = $fopen(path, "r");
        if (file == 0) begin
            fail($sformatf("cannot open %s", path));
            return;
        end
        rows = 0;
        counts_read = 0;
        while ($fgets(line, file) != 0) begin
            if (line.len() == 0 || line[0] == "#") continue;
            if ($sscanf(line, "counts %d %d", case_plus[which], case_minus[which]) == 2) begin
                counts_read++;
            end else if ($sscanf(line, "%b %d %f %f %f", bits, v1_value, v3_value, trimmed, untrimmed) == 5
                         && rows < ROWS) begin
                therm_rows[which][rows] = bits;
                v1_rows[which][rows] = v1_value;
                v3_rows[which][rows] = v3_value;
                trimmed_rows[which][rows] = trimmed;
                untrimmed_rows[which][rows] = untrimmed;
                rows++;
            end else begin
                fail($sformatf("%s: line not read: %s", path, line));
            end
        end
        $fclose(file);
        if (rows != ROWS || counts_read != 1)
            fail($sformatf("%s: %0d rows and %0d count lines, expected %0d and 1", path, rows, counts_read, ROWS));
    endtask

    // PLAYER
    // The player drives one row a cycle. Y of a row appears one edge after THERM is sampled and
    // depends on the two rows before it, so the first two rows after a break in the record are
    // not compared. After reset the error history is zero, as the float corrector assumes.
    int  playing = -1;      // case on THERM, -1 holds THERM
    int  row_next[CASES] = '{0, 0, 0, 0};
    int  history_gap = 2;
    int  estimate_sum = 0;  // N+ + N- of the held estimate, 0 for none
    logic beta_expected = 1'b0;
    int  driven_case = -1, driven_row = 0;
    int  sampled_case = -1, sampled_row = 0;
    int  compared[CASES] = '{0, 0, 0, 0};
    real worst_error[CASES] = '{0.0, 0.0, 0.0, 0.0};

    always @(negedge CLK) begin
        driven_case = -1;
        if (playing < 0) begin
            history_gap = 2;
        end else begin
            THERM = therm_rows[playing][row_next[playing]];
            if (history_gap == 0) begin
                driven_case = playing;
                driven_row = row_next[playing];
            end else begin
                history_gap--;
            end
            row_next[playing]++;
            if (row_next[playing] == ROWS) begin
                row_next[playing] = 0;
                history_gap = 2;
            end
        end
    end

    always @(posedge CLK) begin
        #1;
        if (sampled_case >= 0) check_row(sampled_case, sampled_row);
        sampled_case = driven_case;
        sampled_row = driven_row;
    end

    task automatic check_row(input int which, input int row);
        real expected;
        real error;
        if (V1 !== (v1_rows[which][row] > 0))
            fail($sformatf("%s row %0d: V1 %b", names[which], row, V1));
        if (V3 !== 3'($rtoi(v3_rows[which][row] + 3.5)))
            fail($sformatf("%s row %0d: V3 %0d for level %.1f", names[which], row, V3, v3_rows[which][row]));
        if (beta_expected !== 1'bx && BETA_VALID !== beta_expected)
            fail($sformatf("%s row %0d: BETA_VALID %b, expected %b", names[which], row, BETA_VALID, beta_expected));
        if (BETA_VALID === 1'b1 && estimate_sum != case_plus[which] + case_minus[which]) return;
        expected = BETA_VALID ? trimmed_rows[which][row] : untrimmed_rows[which][row];
        error = real'(Y) * Y_LSB - expected;
        if (error < 0) error = -error;
        if (error > worst_error[which]) worst_error[which] = error;
        compared[which]++;
        if (error > TOLERANCE)
            fail($sformatf("%s row %0d: Y %.7f, expected %.7f (BETA_VALID %b)",
                           names[which], row, real'(Y) * Y_LSB, expected, BETA_VALID));
    endtask

    // TRIM MODEL
    // The integrator and trim comparator of the sequencer's own testbench, with the comparator
    // 20 mV high against the 0.5 V reference so that N+ and N- differ.
    real pole = 0.0125;
    real comparator_offset = 0.04;  // units of Vref
    real held = 0.0;

    always @(posedge CLK) begin
        #(PERIOD * 0.4);
        if (TEN) TRIMCMP <= SGN ? (held < -0.75 + comparator_offset) : (held > 0.75 + comparator_offset);
    end

    always @(negedge CLK) begin
        real feedback;
        feedback = DOFF ? 0.0 : (FORCE ? (FSIGN ? 1.0 : -1.0) : (held >= 0.0 ? 1.0 : -1.0));
        if (RST1) held = 0.0;
        else held = (1.0 - pole) * held - 0.5 * feedback;
    end

    // STEPS
    task automatic cycles(input int count);
        repeat (count) @(posedge CLK);
        #1;
    endtask

    // The host's own clock is not CLK, so its writes land off the clock edges.
    task automatic host_write(input bit select, input int count);
        #(PERIOD * 0.37);
        HOST_SELECT = select;
        HOST_DATA = 9'(count);
        #(PERIOD * 0.21) HOST_WRITE = 1'b1;
        #(PERIOD * 3.2) HOST_WRITE = 1'b0;
        #(PERIOD * 0.1);
        HOST_DATA = 'x;
        HOST_SELECT = 1'bx;
        #(PERIOD * 3.1);
    endtask

    task automatic host_counts(input int count_plus, input int count_minus);
        host_write(1'b0, count_plus);
        host_write(1'b1, count_minus);
    endtask

    task automatic await_estimate(input string step, input int sum);
        int waited;
        beta_expected = 1'bx;
        waited = 0;
        while (BETA_VALID !== 1'b1 && waited < ESTIMATE_CYCLES) begin
            cycles(1);
            waited++;
        end
        if (BETA_VALID !== 1'b1) fail($sformatf("%s: no BETA_VALID within %0d cycles", step, ESTIMATE_CYCLES));
        estimate_sum = sum;
        beta_expected = 1'b1;
    endtask

    task automatic hold_invalid(input string step, input int count);
        estimate_sum = 0;
        beta_expected = 1'bx;
        cycles(4);
        beta_expected = 1'b0;
        cycles(count);
    endtask

    task automatic play(input int which);
        if (playing != which) begin
            playing = which;
            history_gap = 2;
        end
    endtask

    // Releases RST_N and puts row 0 of a case on the first THERM sample after the synchronizer.
    task automatic release_reset(input int which);
        playing = -1;
        @(negedge CLK) RST_N = 1'b1;
        repeat (SYNC_STAGES) @(posedge CLK);
        #1;
        row_next[which] = 0;
        history_gap = 0;
        playing = which;
    endtask

    task automatic run_trim(input string step, input real trim_pole, input bit host_during_trim);
        int waited;
        pole = trim_pole;
        #(PERIOD * 0.61) TRIM_START = 1'b1;
        #(PERIOD * 1.5) TRIM_START = 1'b0;
        waited = 0;
        while (TEN !== 1'b1 && waited < 8) begin
            cycles(1);
            waited++;
        end
        if (TEN !== 1'b1) fail($sformatf("%s: trim did not start", step));
        hold_invalid(step, 20);
        if (host_during_trim) host_counts(case_plus[HOST], case_minus[HOST]);
        waited = 0;
        while (TRIM_DONE !== 1'b1 && waited < 2000) begin
            cycles(1);
            waited++;
        end
        if (TRIM_DONE !== 1'b1) fail($sformatf("%s: trim did not end", step));
    endtask

    // β̂ against the closed form at every count sum that the host can load.
    task automatic sweep_estimate;
        real worst;
        real estimate;
        real exact;
        real error;
        int worst_sum;
        playing = -1;
        estimate_sum = 0;
        beta_expected = 1'bx;
        worst = 0.0;
        worst_sum = 0;
        for (int sum = 16; sum <= 1020; sum++) begin
            host_counts(sum / 2, sum - sum / 2);
            await_estimate($sformatf("sweep at N+ + N- = %0d", sum), sum);
            estimate = real'(dut.correction.beta_estimate) / 4294967296.0;
            exact = 1.0 - 0.75 ** (2.0 / real'(sum));
            error = (estimate - exact) / exact;
            if (error < 0) error = -error;
            if (error > worst) begin
                worst = error;
                worst_sum = sum;
            end
            if (error > BETA_LIMIT)
                fail($sformatf("beta estimate %.9f at Nav %.1f, closed form %.9f", estimate, sum / 2.0, exact));
        end
        $display("beta estimate: worst relative error %.3e at Nav %.1f, over Nav 8 to 510", worst, worst_sum / 2.0);
    endtask

    // SEQUENCE
    function automatic int sum_of(input int which);
        return case_plus[which] + case_minus[which];
    endfunction

    initial begin
        for (int which = 0; which < CASES; which++) load_case(which);
        if (failures != 0) begin
            $display("failures = %0d", failures);
            $display("unknown_outputs = %0d", unknown_outputs);
            $fatal(1, "corrector testbench cannot read its cases");
        end

        // Reset, then beta = 0 with no counts held
        #(PERIOD * 0.3) reset_seen = 1'b1;
        cycles(3);
        if (Y !== '0 || BETA_VALID !== 1'b0 || V1 !== 1'b0 || V3 !== '0) fail("outputs in reset");
        release_reset(HOST);
        hold_invalid("after reset", 200);

        // Counts out of range: zero, below 8 and at the ceiling
        host_counts(0, 0);
        hold_invalid("zero counts", 300);
        host_counts(7, 9);
        hold_invalid("count below 8", 300);
        host_counts(511, 511);
        hold_invalid("counts at the ceiling", 300);
        host_write(1'b0, case_plus[HOST]);
        hold_invalid("N- at the ceiling", 300);

        // Host counts in range, bubbled codes, then other host counts
        host_write(1'b1, case_minus[HOST]);
        await_estimate("host write", sum_of(HOST));
        cycles(600);
        play(BUBBLES);
        cycles(600);
        play(WIDE);
        beta_expected = 1'bx;
        host_counts(case_plus[WIDE], case_minus[WIDE]);
        await_estimate("second host write", sum_of(WIDE));
        cycles(600);

        // A trim with a host write inside it ends with the trim's own counts
        play(TRIM);
        run_trim("trim", 0.0125, 1'b1);
        if (N_PLUS !== 9'(case_plus[TRIM]) || N_MINUS !== 9'(case_minus[TRIM]) || TRIM_FAIL !== 1'b0)
            fail($sformatf("trim gave N+ %0d, N- %0d, TRIM_FAIL %b, the case expects %0d, %0d, 0",
                           N_PLUS, N_MINUS, TRIM_FAIL, case_plus[TRIM], case_minus[TRIM]));
        await_estimate("successful trim", sum_of(TRIM));
        cycles(600);

        // Failed trims leave beta = 0 until the host writes again
        run_trim("failed trim, no decay", 0.0, 1'b0);
        if (TRIM_FAIL !== 1'b1) fail("trim with no decay did not fail");
        hold_invalid("after failed trim", 400);
        play(HOST);
        host_write(1'b0, case_plus[HOST]);
        await_estimate("host write after failed trim", sum_of(HOST));
        cycles(400);
        run_trim("failed trim, counts below 8", 0.1, 1'b0);
        if (TRIM_FAIL !== 1'b1) fail("trim with counts below 8 did not fail");
        hold_invalid("after failed trim", 400);

        // Reset in the middle of operation clears the host registers too
        host_write(1'b0, case_plus[HOST]);
        await_estimate("host write before reset", sum_of(HOST));
        cycles(100);
        #(PERIOD * 0.3);
        playing = -1;
        driven_case = -1;
        sampled_case = -1;
        RST_N = 1'b0;
        #1;
        if (Y !== '0 || BETA_VALID !== 1'b0 || V1 !== 1'b0 || V3 !== '0 || RST1 !== 1'b1)
            fail("asynchronous reset in operation");
        estimate_sum = 0;
        beta_expected = 1'b0;
        cycles(2);
        release_reset(HOST);
        host_write(1'b1, case_minus[HOST]);
        hold_invalid("one count written after reset", 300);
        host_write(1'b0, case_plus[HOST]);
        await_estimate("host write after reset", sum_of(HOST));
        cycles(400);

        sweep_estimate();

        for (int which = 0; which < CASES; which++)
            $display("%s: %0d rows compared, worst Y error %.3f LSB", names[which], compared[which],
                     worst_error[which] / Y_LSB);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0) $fatal(1, "corrector testbench failed");
        $finish;
    end

endmodule
