// Towlo self-test probe for co-simulation

`timescale 1ns / 1ps

module towlo_selftest_probe (
    input  logic        REFCLK,
    input  logic        DIVCLK,
    input  logic        EN,
    input  logic        TM,
    input  logic [1:0]  WIN,
    input  logic [16:0] LO,
    input  logic [16:0] HI,
    output logic        PASS,
    output logic        KNOWN,
    output logic [16:0] COUNT
);

    towlo_selftest selftest (
        .REFCLK (REFCLK),
        .DIVCLK (DIVCLK),
        .EN     (EN),
        .TM     (TM),
        .WIN    (WIN),
        .LO     (LO),
        .HI     (HI),
        .PASS   (PASS)
    );

    // Bring the internal count out for the benches
    assign COUNT = selftest.count;

    // Flag a known PASS level
    // d_cosim holds every output at 0 until the Verilog changes it, and also
    // when the .vvp file cannot be loaded, so a bench must see KNOWN high
    // before it trusts a PASS of 0.
    assign KNOWN = (PASS === 1'b0) || (PASS === 1'b1);

endmodule
