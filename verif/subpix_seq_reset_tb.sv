`timescale 1ns / 1ps

module subpix_seq_reset_tb #(
    parameter int SETTLE_WAIT = 3000,
    parameter int LONG_WAIT = 9000,
    parameter int CYCLES = 400
);

    localparam real PERIOD = 500.0;

    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic nine_reads = 1'b1;
    logic disc = 1'b0;
    logic [4:0] trim;
    logic cal, settle, done;

    subpix_seq #(
        .SETTLE_WAIT(SETTLE_WAIT),
        .LONG_WAIT(LONG_WAIT)
    ) dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .nine_reads(nine_reads),
        .disc(disc),
        .trim(trim),
        .cal(cal),
        .settle(settle),
        .done(done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // every output bit, checked one at a time because $isunknown on a concatenation
    // misreports in this Icarus version
    logic [7:0] outputs;
    logic [7:0] unknown = '0;
    int samples = 0;
    string names[8] = '{"trim[0]", "trim[1]", "trim[2]", "trim[3]", "trim[4]", "settle", "cal",
                        "done"};

    assign outputs = {done, cal, settle, trim};

    task automatic sample(input string phase);
        samples++;
        for (int i = 0; i < 8; i++) begin
            if ((outputs[i] === 1'bx || outputs[i] === 1'bz) && !unknown[i]) begin
                unknown[i] = 1'b1;
                $display("UNKNOWN %s = %b %s (t = %0t)", names[i], outputs[i], phase, $time);
            end
        end
    endtask

    initial begin
        int count;

        // reset asserted away from a clock edge, held for three cycles
        #(PERIOD / 8);
        rst_n = 1'b0;
        #1;
        sample("right after reset is asserted");
        repeat (3) begin
            @(posedge clk);
            #1;
            sample("during reset");
        end

        @(negedge clk);
        rst_n = 1'b1;
        #1;
        sample("right after reset is released");

        // the first cycles, with the discriminator toggling and a few start pulses
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(posedge clk);
            #1;
            sample($sformatf("at edge %0d after release", cycle + 1));
            disc = cycle[2];
            start = (cycle % 97) == 50;
            @(negedge clk);
            #1;
            sample($sformatf("at falling edge %0d after release", cycle + 1));
        end

        count = 0;
        for (int i = 0; i < 8; i++)
            count += unknown[i];
        $display("reset summary settle_wait=%0d long_wait=%0d samples=%0d unknown=%0d",
                 SETTLE_WAIT, LONG_WAIT, samples, count);
        $finish;
    end

endmodule
