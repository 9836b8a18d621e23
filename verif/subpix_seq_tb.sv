`timescale 1ns / 1ps

module subpix_seq_tb #(
    parameter int SETTLE_WAIT = 3000,
    parameter int LONG_WAIT = 9000,
    parameter int SEED = 1
);

    localparam real PERIOD = 500.0;
    localparam int SHORT_WAIT = 16;
    localparam int READ_GAP = 3;

    // a start pulse is seen on the third edge: two synchroniser flops, then the edge detector
    localparam int START_LATENCY = 3;

    // noise of the nine-read sweep in LSB; see check_noisy for the tolerance
    localparam real NOISE_LSB = 0.2;
    localparam real DECIDED_SIGMAS = 4.0;

    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic nine_reads = 1'b0;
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

    // behavioural discriminator: high when the trim code lies above the offset (in LSB),
    // with a fresh noise sample on every falling edge
    real offset = 0.0;
    real noise_lsb = 0.0;
    integer noise_seed = SEED;

    // scripted highs on chosen reads of the MSB decision, on top of the model
    int scripted_highs = 0;
    bit scripted_last = 0;
    logic script_high = 1'b0;

    always @(negedge clk) begin
        real noise;
        noise = 0.0;
        if (noise_lsb > 0.0)
            noise = noise_lsb * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
        disc <= (($itor(trim) - offset + noise) > 0.0) || script_high;
    end

    int checks = 0;
    int failures = 0;
    int noisy_neighbours_nine = 0;
    int noisy_neighbours_one = 0;

    task automatic fail(input string name, input string message);
        failures++;
        $display("FAIL %s: %s (t = %0t)", name, message, $time);
    endtask

    task automatic check(input string name, input bit ok, input string message);
        checks++;
        if (!ok)
            fail(name, message);
    endtask

    function automatic int expected_code(input real trip);
        int code;
        if (trip < 0.0)
            return 0;
        code = $rtoi($floor(trip));
        return (code > 31) ? 31 : code;
    endfunction

    // one calibration, from power-up reset or from a start pulse after done, checked on
    // every edge against the cycle schedule of the sequencer
    task automatic calibrate(input string name, input bit from_reset, input bit nine,
                             input real trip, input real sigma, input bit early_starts,
                             output logic [4:0] code);
        int reads, search_start, first_decision, finish, cycle;
        bit settle_bad, cal_bad, done_bad, trim_bad, hold_bad;
        logic [4:0] previous;

        reads = nine ? 9 : 1;
        offset = trip;
        noise_lsb = sigma;
        nine_reads = nine;
        previous = from_reset ? 5'b10000 : trim;
        settle_bad = 0;
        cal_bad = 0;
        done_bad = 0;
        trim_bad = 0;
        hold_bad = 0;

        search_start = from_reset ? LONG_WAIT : START_LATENCY + SHORT_WAIT;
        first_decision = search_start + READ_GAP * reads;
        finish = search_start + 5 * READ_GAP * reads;

        // reset values, then release
        if (from_reset) begin
            rst_n = 1'b0;
            #(PERIOD / 4);
            check(name, trim === 5'b10000, $sformatf("trim %b in reset", trim));
            check(name, cal === 1'b0, $sformatf("cal %b in reset", cal));
            check(name, settle === (SETTLE_WAIT > 0), $sformatf("settle %b in reset", settle));
            check(name, done === 1'b0, $sformatf("done %b in reset", done));
            @(negedge clk);
            rst_n = 1'b1;
        end else begin
            @(negedge clk);
            start = 1'b1;
        end

        for (cycle = 1; cycle <= finish; cycle++) begin
            @(posedge clk);
            #1;

            // read n of the MSB falls on edge search_start + READ_GAP * n and takes disc as
            // sampled two edges earlier, so the value set here is sampled by the next edge
            begin
                int read;
                read = (cycle - search_start) / READ_GAP;
                script_high = cycle >= search_start && (cycle - search_start) % READ_GAP == 0
                    && read < reads
                    && (scripted_last ? read >= reads - scripted_highs : read < scripted_highs);
            end

            if (!from_reset && cycle == 2)
                start = 1'b0;

            // early start pulses in the settle phase, the rest of the wait and the search
            if (early_starts) begin
                if ((SETTLE_WAIT > 4 && cycle == SETTLE_WAIT / 2)
                        || (cycle == (SETTLE_WAIT + search_start) / 2)
                        || (cycle == search_start + 4))
                    start = 1'b1;
                if ((SETTLE_WAIT > 4 && cycle == SETTLE_WAIT / 2 + 2)
                        || (cycle == (SETTLE_WAIT + search_start) / 2 + 2)
                        || (cycle == search_start + 6))
                    start = 1'b0;
            end

            if (!settle_bad && settle !== (from_reset && cycle < SETTLE_WAIT)) begin
                settle_bad = 1;
                fail(name, $sformatf("settle %b at edge %0d (settle wait %0d)", settle, cycle,
                     SETTLE_WAIT));
            end

            if (!cal_bad && cal !== ((from_reset || cycle >= START_LATENCY) && cycle < finish)) begin
                cal_bad = 1;
                fail(name, $sformatf("cal %b at edge %0d", cal, cycle));
            end

            if (!done_bad && done !== ((!from_reset && cycle < START_LATENCY) || cycle >= finish))
            begin
                done_bad = 1;
                fail(name, $sformatf("done %b at edge %0d, expected to rise at edge %0d", done,
                     cycle, finish));
            end

            if (!trim_bad) begin
                if (cycle < search_start && trim !== previous) begin
                    trim_bad = 1;
                    fail(name, $sformatf("trim %b at edge %0d, before the search", trim, cycle));
                end else if (cycle >= search_start && cycle < first_decision
                             && trim !== 5'b10000) begin
                    trim_bad = 1;
                    fail(name, $sformatf("trim %b at edge %0d, before the first decision (edge %0d)",
                         trim, cycle, first_decision));
                end else if (cycle == first_decision && trim === 5'b10000) begin
                    trim_bad = 1;
                    fail(name, $sformatf("no decision at edge %0d", cycle));
                end
            end

            // settle must be low well before the first decision
            if (cycle == first_decision - 1)
                check(name, settle === 1'b0, "settle high at the first decision");
        end
        checks += 4;

        code = trim;

        // nothing moves after done, whatever start did during the waits and the search
        repeat (READ_GAP * 9 + SHORT_WAIT + 8) begin
            @(posedge clk);
            #1;
            if (!hold_bad && (trim !== code || cal !== 1'b0 || done !== 1'b1 || settle !== 1'b0))
            begin
                hold_bad = 1;
                fail(name, $sformatf("outputs moved after done: trim %b cal %b done %b settle %b",
                     trim, cal, done, settle));
            end
        end
        checks++;
    endtask

    task automatic check_exact(input string name, input bit from_reset, input bit nine,
                               input real trip, input bit early_starts);
        logic [4:0] code;
        int expected;
        calibrate(name, from_reset, nine, trip, 0.0, early_starts, code);
        expected = expected_code(trip);
        check(name, code === 5'(expected),
              $sformatf("offset %.2f LSB, %0d read(s): code %b, expected %0d", trip,
                        nine ? 9 : 1, code, expected));
    endtask

    // With noise, a decision on a code within DECIDED_SIGMAS (0.8 LSB) of the trip point can
    // go either way. One wrong decision moves the result by exactly 1 LSB (a wrongly dropped
    // code c ends on c - 1, a wrongly kept one on c), so the neighbour on the side of such a
    // code is accepted as well. A code farther away is read wrongly with p < 3.2e-5 a read,
    // and a majority of nine with about 126 p^5 = 4e-21, so any other result is a failure.
    task automatic check_noisy(input string name, input bit nine, input real trip, input real sigma);
        logic [4:0] code;
        int expected, low, high;
        calibrate(name, 1'b0, nine, trip, sigma, 1'b0, code);
        expected = expected_code(trip);
        low = expected;
        high = expected;
        if (trip >= 0.0 && trip - $floor(trip) < DECIDED_SIGMAS * sigma && expected > 0)
            low = expected - 1;
        if (trip < 31.0 && $floor(trip) + 1.0 - trip < DECIDED_SIGMAS * sigma && expected < 31)
            high = expected + 1;

        if (code !== 5'(expected)) begin
            if (nine)
                noisy_neighbours_nine++;
            else
                noisy_neighbours_one++;
        end

        // one read is not held to the tolerance: a second error within 4 sigma is likely
        if (nine)
            check(name, code >= low && code <= high,
                  $sformatf("offset %.2f LSB, sigma %.2f LSB, nine reads: code %0d outside %0d to %0d",
                            trip, sigma, code, low, high));
    endtask

    int watchdog_cycles = 0;
    always @(posedge clk) begin
        watchdog_cycles++;
        if (watchdog_cycles > 40 * LONG_WAIT + 200000) begin
            fail("watchdog", "bench did not finish");
            $display("summary settle_wait=%0d long_wait=%0d checks=%0d failures=%0d",
                     SETTLE_WAIT, LONG_WAIT, checks, failures);
            $finish;
        end
    end

    initial begin
        logic [4:0] code;

        // power-up with both read counts, start pulsed early in every phase
        check_exact("power-up nine reads", 1'b1, 1'b1, 20.5, 1'b1);
        check_exact("power-up one read", 1'b1, 1'b0, 11.5, 1'b1);

        // start pulse after done at every code centre and beyond both ends
        for (int k = -1; k <= 32; k++) begin
            check_exact($sformatf("recal nine %0d", k), 1'b0, 1'b1, k + 0.5, 1'b0);
            check_exact($sformatf("recal one %0d", k), 1'b0, 1'b0, k + 0.5, 1'b0);
        end

        // codes from reset at short waits, where a power-up costs little
        if (LONG_WAIT <= 200) begin
            for (int k = 0; k < 32; k += 3)
                check_exact($sformatf("power-up sweep %0d", k), 1'b1, k[0], k + 0.5, 1'b1);
        end

        // noise-decided points next to each code, and between codes
        for (int k = 0; k < 32; k++) begin
            check_noisy($sformatf("noisy nine %0d+0.05", k), 1'b1, k + 0.05, NOISE_LSB);
            check_noisy($sformatf("noisy nine %0d+0.25", k), 1'b1, k + 0.25, NOISE_LSB);
            check_noisy($sformatf("noisy nine %0d+0.95", k), 1'b1, k + 0.95, NOISE_LSB);
            check_noisy($sformatf("noisy one %0d+0.25", k), 1'b0, k + 0.25, NOISE_LSB);
        end

        // majority of the MSB decision from scripted reads, all other decisions low
        for (int highs = 0; highs <= 9; highs++) begin
            for (int last = 0; last <= 1; last++) begin
                string where;
                where = "first";
                if (last)
                    where = "last";
                scripted_highs = highs;
                scripted_last = last;
                calibrate($sformatf("majority %0d of 9, %s reads", highs, where), 1'b0, 1'b1, 40.0,
                          0.0, 1'b0, code);
                check($sformatf("majority %0d of 9, %s reads", highs, where),
                      code === ((highs >= 5) ? 5'd15 : 5'd31),
                      $sformatf("%0d highs of nine: code %0d", highs, code));
            end
        end
        for (int highs = 0; highs <= 1; highs++) begin
            scripted_highs = highs;
            scripted_last = 0;
            calibrate($sformatf("one read %0d high", highs), 1'b0, 1'b0, 40.0, 0.0, 1'b0, code);
            check($sformatf("one read %0d high", highs), code === (highs ? 5'd15 : 5'd31),
                  $sformatf("%0d high of one read: code %0d", highs, code));
        end
        scripted_highs = 0;

        // a reset in the middle of a search starts again from the long count
        check_exact("reset mid-search, before", 1'b0, 1'b1, 7.5, 1'b0);
        nine_reads = 1'b1;
        start = 1'b1;
        repeat (START_LATENCY + SHORT_WAIT + 20) @(posedge clk);
        start = 1'b0;
        check_exact("reset mid-search, after", 1'b1, 1'b1, 25.5, 1'b0);

        $display("noisy results off the centre code: %0d of 96 with nine reads, %0d of 32 with one",
                 noisy_neighbours_nine, noisy_neighbours_one);
        $display("summary settle_wait=%0d long_wait=%0d checks=%0d failures=%0d",
                 SETTLE_WAIT, LONG_WAIT, checks, failures);
        $finish;
    end

endmodule
