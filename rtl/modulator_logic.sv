// Digital top of the modulator IP with the trim sequencer and the output corrector.
`timescale 1ns / 1ps

module modulator_logic #(
    parameter int WAIT = 64,
    parameter int PRESET_PLUS = 4,
    parameter int PRESET_MINUS = 4,
    parameter int CHOP_PERIOD = 0,
    parameter int VALID_DELAY = 16
) (
    input  logic               CLK,
    input  logic               RST_N,
    input  logic               TRIM_START,
    input  logic               TRIMCMP,
    input  logic [6:0]         THERM,        // flash thermometer, comparator 0 lowest
    input  logic [8:0]         HOST_DATA,
    input  logic               HOST_SELECT,  // 0 for N+, 1 for N-
    input  logic               HOST_WRITE,

    // TRIM CONTROLS
    output logic               TEN,
    output logic               SGN,
    output logic               SEN1,
    output logic               SEN2,
    output logic               RST1,
    output logic               RST2,
    output logic               CHOP,
    output logic               FORCE,
    output logic               FSIGN,
    output logic               DOFF,

    // TRIM RESULTS
    output logic [8:0]         N_PLUS,
    output logic [8:0]         N_MINUS,
    output logic               TRIM_DONE,
    output logic               TRIM_FAIL,
    output logic               TRIM_VALID,

    // CORRECTED OUTPUT
    output logic               V1,
    output logic [2:0]         V3,
    output logic signed [20:0] Y,
    output logic               BETA_VALID
);

    trim_sequencer #(
        .WAIT(WAIT),
        .PRESET_PLUS(PRESET_PLUS),
        .PRESET_MINUS(PRESET_MINUS),
        .CHOP_PERIOD(CHOP_PERIOD),
        .VALID_DELAY(VALID_DELAY)
    ) sequencer (
        .CLK(CLK),
        .RST_N(RST_N),
        .TRIM_START(TRIM_START),
        .TRIMCMP(TRIMCMP),
        .TEN(TEN),
        .SGN(SGN),
        .SEN1(SEN1),
        .SEN2(SEN2),
        .RST1(RST1),
        .RST2(RST2),
        .CHOP(CHOP),
        .FORCE(FORCE),
        .FSIGN(FSIGN),
        .DOFF(DOFF),
        .N_PLUS(N_PLUS),
        .N_MINUS(N_MINUS),
        .TRIM_DONE(TRIM_DONE),
        .TRIM_FAIL(TRIM_FAIL),
        .TRIM_VALID(TRIM_VALID)
    );

    corrector correction (
        .CLK(CLK),
        .RST_N(RST_N),
        .THERM(THERM),
        .TRIM_ACTIVE(TEN),
        .TRIM_PLUS(N_PLUS),
        .TRIM_MINUS(N_MINUS),
        .TRIM_DONE(TRIM_DONE),
        .TRIM_FAIL(TRIM_FAIL),
        .HOST_DATA(HOST_DATA),
        .HOST_SELECT(HOST_SELECT),
        .HOST_WRITE(HOST_WRITE),
        .V1(V1),
        .V3(V3),
        .Y(Y),
        .BETA_VALID(BETA_VALID)
    );

endmodule
