`timescale 1ns / 1ps

// Self-checking bench of the burst qualifier. Directed cases first, then a
// seeded random run with pd pulses, all against a behavioural reference.
// Prints one line "failures = N" at the end, then the first mismatches.
module qualifier_check;

    localparam int IGNORED   = 16;
    localparam int NEEDED    = 32;
    localparam int HALF_NS   = 1000;     // 500 kHz gated clock
    localparam int RANDOM    = 20000;    // random decisions
    localparam int SEED      = 1356;
    localparam int SHOWN     = 8;        // mismatches printed

    logic clk = 1'b1;
    logic rst = 1'b0;
    logic dec = 1'b0;
    logic wake;

    qualifier dut (.clk(clk), .rst(rst), .dec(dec), .wake(wake));

    always #(HALF_NS) clk = ~clk;

    // bench state
    string case_name = "start";
    int    case_checks;
    int    case_failures;
    int    failures;
    int    checks;
    int    falling_edges;
    int    seed = SEED;
    string shown [$];

    // Reference. It knows nothing until the first reset, and counts the run
    // without a bound, so a run longer than any register is checked too.
    bit known;
    int ignore_left;
    int run;
    int longest;
    int near_misses;
    wire expected = known && !rst && run >= NEEDED;

    always @(posedge rst) begin
        known       = 1'b1;
        ignore_left = IGNORED;
        run         = 0;
    end

    always @(negedge clk) begin
        falling_edges++;
        if (rst) begin
            ignore_left = IGNORED;
            run         = 0;
        end else if (ignore_left > 0) begin
            ignore_left--;   // decision ignored
        end else if (dec) begin
            run++;
            if (run > longest)
                longest = run;
        end else begin
            if (run == NEEDED - 1)
                near_misses++;
            run = 0;
        end
    end

    function automatic int unsigned draw(input int unsigned range);
        draw = $unsigned($random(seed)) % range;
    endfunction

    // failure record
    task automatic fail(input string what);
        failures++;
        case_failures++;
        if (shown.size() < SHOWN)
            shown.push_back($sformatf("mismatch at %0d ns in case %s: %s", $time, case_name, what));
    endtask

    // wake against the reference, 100 ns after each falling edge
    always @(negedge clk) begin
        #100;
        if (known) begin
            checks++;
            case_checks++;
            if (wake !== expected)
                fail($sformatf("wake %b, reference %b", wake, expected));
        end
    end

    // and on each rising edge, where nothing may have moved
    always @(posedge clk) begin
        if (known) begin
            checks++;
            case_checks++;
            if (wake !== expected)
                fail($sformatf("wake %b between falling edges, reference %b", wake, expected));
        end
    end

    // pd clears wake at once, without a clock edge
    always @(posedge rst) begin
        #20;
        checks++;
        case_checks++;
        if (wake !== 1'b0)
            fail($sformatf("wake %b 20 ns after pd rose", wake));
    end

    // The driver works in slots. A slot starts 300 ns after a rising edge,
    // sets dec and holds it across the next falling edge.
    task automatic slot_end;
        @(posedge clk);
        #300;
    endtask

    task automatic decide(input logic value);
        dec = value;
        @(negedge clk);
        slot_end();
    endtask

    task automatic highs(input int number);
        repeat (number) decide(1'b1);
    endtask

    // Explicit expectation of a directed case, held against the reference as
    // well, so that an error in the reference shows up here.
    task automatic expect_wake(input logic value, input string where);
        checks++;
        case_checks++;
        if (wake !== value)
            fail($sformatf("wake %b, expected %b %s", wake, value, where));
        if (expected !== value)
            fail($sformatf("reference %b, expected %b %s", expected, value, where));
    endtask

    // n highs with wake low after each one
    task automatic highs_without_wake(input int number, input string where);
        for (int i = 1; i <= number; i++) begin
            decide(1'b1);
            expect_wake(1'b0, $sformatf("after high %0d %s", i, where));
        end
    endtask

    // 31 highs without wake and the 32nd with it
    task automatic full_run(input string where);
        highs_without_wake(NEEDED - 1, where);
        decide(1'b1);
        expect_wake(1'b1, $sformatf("after high %0d %s", NEEDED, where));
    endtask

    // Decision with a pd pulse in the low phase that follows it. The pulse
    // rises "rise" ns after the falling edge and must end in a low phase, so
    // that the next slot is a whole one. It covers width / 2000 falling edges.
    task automatic decide_then_pd(input logic value, input int rise, input int width);
        int fall_phase;
        fall_phase = (rise + width) % (2 * HALF_NS);
        if (rise < 50 || rise > HALF_NS - 50 || fall_phase < 50 || fall_phase > HALF_NS - 50)
            $fatal(1, "pd pulse of %0d ns at %0d ns does not end in a low phase", width, rise);
        dec = value;
        @(negedge clk);
        #(rise) rst = 1'b1;
        #(width) rst = 1'b0;
        slot_end();
    endtask

    // pd across one falling edge, released in a high phase before the slot
    task automatic reset;
        #200 rst = 1'b1;
        @(negedge clk);
        @(posedge clk);
        #200 rst = 1'b0;
        #100;
    endtask

    // ignored decisions after reset, all of one value
    task automatic ignored(input logic value);
        repeat (IGNORED) begin
            decide(value);
            expect_wake(1'b0, "in the ignored decisions");
        end
    endtask

    task automatic start_case(input string name);
        case_name     = name;
        case_checks   = 0;
        case_failures = 0;
    endtask

    task automatic end_case;
        if (case_failures == 0)
            $display("case %s passed, %0d checks", case_name, case_checks);
        else
            $display("case %s FAILED, %0d of %0d checks", case_name, case_failures, case_checks);
    endtask

    // random run state
    int pulses;
    int rises;

    task automatic random_pd;
        int rise;
        int fall;
        // edges 100 ns or more away from any clock edge
        rise = 400 + draw(500);
        if (draw(2))
            rise += HALF_NS;
        fall = rise + 20 + draw(6 * HALF_NS);
        if (fall % HALF_NS < 100)
            fall += 100;
        if (fall % HALF_NS > HALF_NS - 100)
            fall += 200;
        pulses++;
        #(rise - 300) rst = 1'b1;
        #(fall - rise) rst = 1'b0;
        slot_end();
    endtask

    initial begin : driver
        int miss_odds;
        int segment;
        logic previous;

        // directed cases
        start_case("reset_from_unknown");
        #100 rst = 1'b1;
        #20;
        expect_wake(1'b0, "under the first pd");
        @(posedge clk);
        #200 rst = 1'b0;
        #100;
        end_case();

        start_case("exactly_32");
        ignored(1'b1);
        full_run("past the ignored ones");
        highs(40);
        expect_wake(1'b1, "40 highs past the 32nd, count saturated");
        decide(1'b0);
        expect_wake(1'b0, "after the miss that ends the run");
        end_case();

        start_case("highs_31_then_miss");
        highs_without_wake(NEEDED - 1, "before the miss");
        decide(1'b0);
        expect_wake(1'b0, "after the miss");
        full_run("after the miss");
        decide(1'b0);
        end_case();

        start_case("miss_at_each_position");
        for (int position = 1; position <= NEEDED; position++) begin
            highs_without_wake(position - 1, $sformatf("before a miss at %0d", position));
            decide(1'b0);
            expect_wake(1'b0, $sformatf("after a miss at %0d", position));
            full_run($sformatf("after a miss at %0d", position));
            decide(1'b0);
            expect_wake(1'b0, $sformatf("after the miss ending the run past %0d", position));
        end
        end_case();

        start_case("miss_after_wake");
        full_run("before the misses");
        for (int after = 1; after <= 40; after += 13) begin
            highs(after - 1);
            decide(1'b0);
            expect_wake(1'b0, $sformatf("after a miss %0d past the 32nd", after));
            full_run($sformatf("after a miss %0d past the 32nd", after));
        end
        decide(1'b0);
        end_case();

        start_case("pd_mid_count");
        for (int i = 0; i < 3; i++) begin
            int counted;
            counted = i == 0 ? 1 : i == 1 ? 16 : 31;
            highs_without_wake(counted - 1, "before pd");
            // short pd inside a low phase, over no edge
            decide_then_pd(1'b1, 300, 200);
            expect_wake(1'b0, $sformatf("after a short pd at count %0d", counted));
            ignored(1'b1);
            full_run($sformatf("after a short pd at count %0d", counted));
            decide(1'b0);
            highs_without_wake(counted - 1, "before pd");
            // longer pd over three falling edges
            decide_then_pd(1'b1, 700, 3 * 2 * HALF_NS - 200);
            ignored(1'b1);
            full_run($sformatf("after a long pd at count %0d", counted));
            decide(1'b0);
            highs_without_wake(counted, "before pd");
            reset();
            ignored(1'b1);
            full_run($sformatf("after pd in a high phase at count %0d", counted));
            decide(1'b0);
        end
        end_case();

        start_case("pd_during_wake");
        full_run("before pd");
        highs(5);
        decide_then_pd(1'b1, 500, 100);
        expect_wake(1'b0, "after a short pd in wake");
        ignored(1'b1);
        full_run("after a short pd in wake");
        reset();
        expect_wake(1'b0, "after pd over an edge in wake");
        ignored(1'b1);
        full_run("after pd over an edge in wake");
        highs(70);
        decide_then_pd(1'b1, 200, 2 * HALF_NS);
        ignored(1'b1);
        full_run("after pd in a saturated run");
        decide(1'b0);
        end_case();

        start_case("ignored_after_reset");
        reset();
        // highs in the ignored window do not count
        ignored(1'b1);
        highs_without_wake(NEEDED - 1, "after 16 ignored highs");
        decide(1'b0);
        // a miss anywhere in the window does not matter
        for (int position = 1; position <= IGNORED; position++) begin
            reset();
            repeat (position - 1) decide(1'b1);
            decide(1'b0);
            expect_wake(1'b0, $sformatf("after an ignored miss at %0d", position));
            repeat (IGNORED - position) decide(1'b1);
            full_run($sformatf("after an ignored miss at %0d", position));
        end
        // nor misses only
        reset();
        ignored(1'b0);
        full_run("after 16 ignored misses");
        // pd inside the window starts it again
        reset();
        repeat (IGNORED / 2) decide(1'b1);
        reset();
        ignored(1'b1);
        full_run("after pd inside the ignored decisions");
        end_case();

        // seeded random run: segments of different miss odds, so that runs
        // near 32 and runs past the count's saturation both occur
        start_case("random");
        segment = 0;
        previous = wake;
        for (int n = 0; n < RANDOM; n++) begin
            if (segment == 0) begin
                segment = 50 + draw(400);
                case (draw(5))
                    0: miss_odds = 2;
                    1: miss_odds = 8;
                    2: miss_odds = 32;
                    3: miss_odds = 40;
                    default: miss_odds = 150;
                endcase
            end
            segment--;
            if (draw(300) == 0)
                random_pd();
            decide(draw(miss_odds) != 0);
            if (expected && !previous)
                rises++;
            previous = expected;
        end
        end_case();
        $display("random run of %0d decisions with seed %0d, %0d pd pulses, wake rose %0d times",
                 RANDOM, SEED, pulses, rises);
        $display("longest run %0d, %0d misses after exactly 31 highs", longest, near_misses);

        // Each falling edge since the first reset is checked on both edges, so
        // fewer checks than that means the checks did not run.
        if (checks < 2 * falling_edges - 2 || falling_edges < RANDOM)
            fail($sformatf("only %0d checks over %0d falling edges", checks, falling_edges));

        $display("failures = %0d", failures);
        foreach (shown[i])
            $display("%s", shown[i]);
        $finish;
    end

    // watchdog
    initial begin
        #(2 * HALF_NS * (RANDOM + 20000));
        case_name = "watchdog";
        fail("the driver did not finish");
        $display("failures = %0d", failures);
        foreach (shown[i])
            $display("%s", shown[i]);
        $finish;
    end

endmodule
