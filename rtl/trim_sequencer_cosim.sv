// Trim sequencer with one input and one output vector for ngspice d_cosim.
`timescale 1ns / 1ps

// d_cosim maps the first node of each bracketed list to the most significant bit.
//
// | Bits          | Signal           |
// |---------------|------------------|
// | inputs[3]     | CLK              |
// | inputs[2]     | RST_N            |
// | inputs[1]     | TRIM_START       |
// | inputs[0]     | TRIMCMP          |
// | outputs[30]   | TEN              |
// | outputs[29]   | SGN              |
// | outputs[28]   | SEN1             |
// | outputs[27]   | SEN2             |
// | outputs[26]   | RST1             |
// | outputs[25]   | RST2             |
// | outputs[24]   | CHOP             |
// | outputs[23]   | FORCE            |
// | outputs[22]   | FSIGN            |
// | outputs[21]   | DOFF             |
// | outputs[20]   | TRIM_DONE        |
// | outputs[19]   | TRIM_FAIL        |
// | outputs[18]   | TRIM_VALID       |
// | outputs[17:9] | N_PLUS[8:0]      |
// | outputs[8:0]  | N_MINUS[8:0]     |
module trim_sequencer_cosim #(
    parameter int WAIT = 64,
    parameter int PRESET_PLUS = 4,
    parameter int PRESET_MINUS = 4,
    parameter int CHOP_PERIOD = 0,
    parameter int VALID_DELAY = 16
) (
    input  logic [3:0]  inputs,
    output logic [30:0] outputs
);

    trim_sequencer #(
        .WAIT(WAIT),
        .PRESET_PLUS(PRESET_PLUS),
        .PRESET_MINUS(PRESET_MINUS),
        .CHOP_PERIOD(CHOP_PERIOD),
        .VALID_DELAY(VALID_DELAY)
    ) sequencer (
        .CLK(inputs[3]),
        .RST_N(inputs[2]),
        .TRIM_START(inputs[1]),
        .TRIMCMP(inputs[0]),
        .TEN(outputs[30]),
        .SGN(outputs[29]),
        .SEN1(outputs[28]),
        .SEN2(outputs[27]),
        .RST1(outputs[26]),
        .RST2(outputs[25]),
        .CHOP(outputs[24]),
        .FORCE(outputs[23]),
        .FSIGN(outputs[22]),
        .DOFF(outputs[21]),
        .TRIM_DONE(outputs[20]),
        .TRIM_FAIL(outputs[19]),
        .TRIM_VALID(outputs[18]),
        .N_PLUS(outputs[17:9]),
        .N_MINUS(outputs[8:0])
    );

endmodule
