`timescale 1ns / 1ps

// Reset test of the burst qualifier. Icarus starts every register unknown.
// After the first pd, the outputs are checked for x or z on every clock edge
// through a seeded random run with pd pulses. Prints "unknowns = N", where N
// also counts every check that was planned and did not run.
module qualifier_reset;

    localparam int HALF_NS = 1000;     // 500 kHz gated clock
    localparam int CYCLES  = 20000;    // clock cycles after the first pd
    localparam int SEED    = 1356;
    localparam int SHOWN   = 8;        // unknowns printed

    logic clk = 1'b1;
    logic rst = 1'b0;
    logic dec = 1'b1;
    logic wake;

    qualifier dut (.clk(clk), .rst(rst), .dec(dec), .wake(wake));

    always #(HALF_NS) clk = ~clk;

    bit    armed;
    int    unknowns;
    int    checks;
    int    pulses;
    int    highs;
    bit    pulsing;
    int    seed = SEED;
    string shown [$];

    function automatic int unsigned draw(input int unsigned range);
        draw = $unsigned($random(seed)) % range;
    endfunction

    // wake is the only output
    task automatic check(input string where);
        checks++;
        if ($isunknown(wake)) begin
            unknowns++;
            if (shown.size() < SHOWN)
                shown.push_back($sformatf("unknown at %0d ns %s: wake %b", $time, where, wake));
        end
        if (wake === 1'b1)
            highs++;
    endtask

    // 100 ns after each edge, once the first pd has come
    always @(clk) begin
        #100;
        if (armed)
            check(clk ? "after a rising edge" : "after a falling edge");
    end

    // and 20 ns after pd rises, before any edge
    always @(posedge rst) begin
        #20;
        check("under pd");
    end

    initial begin : driver
        int miss_odds;

        // a few cycles from power-up with pd low, so the registers stay unknown
        repeat (3) @(negedge clk);
        #300;
        if (!$isunknown(wake))
            $display("note: wake reads %b before the first pd, not unknown", wake);

        // first pd, in a low phase over one rising edge
        rst = 1'b1;
        armed = 1'b1;
        @(posedge clk);
        #200 rst = 1'b0;

        // random decisions, changed 300 ns after the rising edge, and pd
        // pulses of 20 ns to 6 us with both edges 100 ns or more off the clock
        miss_odds = 40;
        for (int n = 0; n < CYCLES; n++) begin
            @(posedge clk);
            #300;
            if (n % 500 == 0)
                miss_odds = 2 + draw(100);
            dec = draw(miss_odds) != 0;
            // one pulse at a time, so each has its own check
            if (draw(200) == 0 && !pulsing) begin
                int rise;
                int fall;
                rise = 100 + draw(500);
                fall = rise + 20 + draw(6 * HALF_NS);
                if ((300 + fall) % HALF_NS < 100)
                    fall += 100;
                if ((300 + fall) % HALF_NS > HALF_NS - 100)
                    fall += 200;
                pulses++;
                pulsing = 1'b1;
                fork
                    begin
                        #(rise) rst = 1'b1;
                        #(fall - rise) rst = 1'b0;
                        pulsing = 1'b0;
                    end
                join_none
            end
        end
        @(posedge clk);
        #300;
        armed = 1'b0;

        $display("reset run of %0d cycles with seed %0d, %0d pd pulses, %0d checks, wake high in %0d",
                 CYCLES, SEED, pulses, checks, highs);
        // two edges a cycle and one check a pulse; fewer means checks did not run
        if (checks < 2 * CYCLES + pulses) begin
            $display("only %0d of %0d checks ran", checks, 2 * CYCLES + pulses);
            unknowns += 2 * CYCLES + pulses - checks;
        end
        $display("unknowns = %0d", unknowns);
        foreach (shown[i])
            $display("%s", shown[i]);
        $finish;
    end

    // watchdog
    initial begin
        #(2 * HALF_NS * (CYCLES + 1000));
        $display("the driver did not finish, %0d checks", checks);
        $display("unknowns = %0d", unknowns + 2 * CYCLES + 1);
        $finish;
    end

endmodule
