`timescale 1ns / 1ps

// d_cosim maps each vector MSB first: inputs [clk rst_n start nine_reads disc],
// outputs [done cal settle trim4 trim3 trim2 trim1 trim0]
module subpix_seq_cosim #(
    parameter int SETTLE_WAIT = 3000,
    parameter int LONG_WAIT = 9000
) (
    input  wire [4:0] digital_in,
    output wire [7:0] digital_out
);

    wire [4:0] trim;
    wire cal, settle, done;

    subpix_seq #(
        .SETTLE_WAIT(SETTLE_WAIT),
        .LONG_WAIT(LONG_WAIT)
    ) sequencer (
        .clk(digital_in[4]),
        .rst_n(digital_in[3]),
        .start(digital_in[2]),
        .nine_reads(digital_in[1]),
        .disc(digital_in[0]),
        .trim(trim),
        .cal(cal),
        .settle(settle),
        .done(done)
    );

    assign digital_out = {done, cal, settle, trim};

endmodule
