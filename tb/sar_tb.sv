// SAR testbench
`timescale 1ns / 1ps

module sar_tb;

    localparam int  W = 10;
    localparam logic [23:0] WINDOWS = {4'd4, 4'd5, 4'd5, 4'd4, 4'd4, 4'd3};
    localparam int  D = 3;
    localparam int  FIRST = 2 + W + WINDOWS[23:20];
    localparam int  CYCLES = FIRST + WINDOWS[19:16] + WINDOWS[15:12] + WINDOWS[11:8] + WINDOWS[7:4] + WINDOWS[3:0];
    localparam int  LATE = CYCLES + 2 + D + W + WINDOWS[23:20];
    localparam real PERIOD = 50.0;
    localparam real LSB = 1.52;
    localparam int  MID = 32;

    logic       clk = 1'b0;
    logic       en;
    logic       vcc_good;
    logic       vddd_good;
    logic       recal = 1'b0;
    logic       cmp;
    logic [5:0] code;
    logic       half;
    logic       done;

    real offset = 0.0;
    int  seed;
    int  passed = 0;
    int  failed = 0;
    int  unknown = 0;

    // Die under test, from one line of the dice file
    bit     use_die = 1'b0;
    real    die_base;
    real    die_step[6];
    real    die_half;
    real    die_threshold;
    real    die_noise;
    integer die_seed;
    real    largest_draw = 0.0;

    // Run the synthesised netlist, which has no parameters, with GATE_LEVEL defined
`ifdef GATE_LEVEL
    sar dut (.*);
`else
    sar #(.W(W), .WINDOWS(WINDOWS), .D(D)) dut (.*);
`endif

    // Run the 20 MHz clock
    always #(PERIOD / 2) clk = ~clk;

    // Model out - ref in mV
    function automatic real out_mv();
        return offset + (real'(code) - MID) * LSB - (half ? LSB / 2 : 0.0);
    endfunction

    function automatic real residual_mv();
        return offset + (real'(code) - MID) * LSB;
    endfunction

    // Model a die's comparator input in mV
    function automatic real level_mv();
        real level;
        level = die_base + (half ? die_half : 0.0);
        for (int b = 0; b < 6; b++)
            if (code[b]) level += die_step[b];
        return level;
    endfunction

    // Draw the die's comparator noise in mV
    // $dist_normal returns an integer, so draw in millionths of a sigma.
    function automatic real noise_mv();
        real draw;
        real magnitude;
        draw = $dist_normal(die_seed, 0, 1000000) / 1.0e6;
        magnitude = draw < 0.0 ? -draw : draw;
        if (magnitude > largest_draw) largest_draw = magnitude;
        return draw * die_noise;
    endfunction

    // Decide while clk is low, as the StrongARM does
    always @(negedge clk) begin
        #2 if (use_die) cmp = (level_mv() + noise_mv() > die_threshold);
           else         cmp = (out_mv() >= 0.0);
    end

    function automatic int expected_code(real pre_trim);
        int found;
        found = MID + int'($ceil(-0.5 - pre_trim / LSB));
        if (found < 0) found = 0;
        if (found > 63) found = 63;
        return found;
    endfunction

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("  FAIL at %t: %s (code %0d, half %b, done %b)", $time, what, code, half, done);
        end
    endtask

    // Count and flag unknown outputs
    // Reduce with XOR rather than $isunknown, which Icarus gets wrong on a concatenation.
    task automatic check_known(input string where);
        if ((^{code, half, done}) === 1'bx) begin
            unknown++;
            check(1'b0, {"unknown output ", where});
        end else begin
            passed++;
        end
    endtask

    task automatic check_reset(input string where);
        check_known(where);
        check(code == 6'd32 && half == 1'b0 && done == 1'b0, {"reset state ", where});
    endtask

    // Drop en with both supplies good, and wait until the deglitched vcc flag has settled
    task automatic power_down(input int cycles);
        en = 1'b0;
        vcc_good = 1'b1;
        vddd_good = 1'b1;
        recal = 1'b0;
        #1 check_reset("after en falls");
        repeat (cycles + 3 + D) @(posedge clk);
        #1 check_reset("held in reset");
    endtask

    // Wait a little past the falling edge so that inputs never move with clk
    task automatic mid_low();
        @(negedge clk);
        #5;
    endtask

    // Set the offset, settle in power-down and raise en between clock edges
    task automatic enable(input real pre_trim);
        offset = pre_trim;
        power_down(3);
        mid_low();
        en = 1'b1;
    endtask

    // Bit under trial after a number of edges from en, counting each trial's own window
    function automatic int trial_bit(input int edges);
        int decided;
        int edge_at;
        decided = 0;
        edge_at = FIRST;
        for (int b = 5; b >= 0; b--) begin
            if (edges >= edge_at) decided++;
            if (b > 0) edge_at += WINDOWS[4 * (b - 1) +: 4];
        end
        return 5 - decided;
    endfunction

    // Count rising edges from release to done, checking each step of the sequence
    // The lowest set bit of the code is the bit under trial, so it moves exactly at each trial's own
    // deciding edge.
    task automatic follow(input string name, output int edges);
        int bit_under_trial;
        edges = 0;
        while (!done && edges < CYCLES + 10) begin
            @(posedge clk);
            edges++;
            #1;
            check_known(name);
            if (edges < 2) check(half == 1'b0, {name, ": half before release"});
            else if (!done) check(half == 1'b1, {name, ": half during search"});
            if (edges < FIRST) check(code == 6'd32, {name, ": code mid-scale while settling"});
            bit_under_trial = trial_bit(edges);
            if (!done && bit_under_trial >= 0)
                check(code[bit_under_trial] && (code & ((6'd1 << bit_under_trial) - 6'd1)) == 6'd0,
                      $sformatf("%s: bit %0d not under trial after %0d edges", name, bit_under_trial, edges));
            if (!done) check(edges < CYCLES, {name, ": done late"});
        end
    endtask

    // Run one search from reset and check its result
    task automatic search(input real pre_trim, input int answer, input bit in_range);
        int    edges;
        string name;
        name = $sformatf("search %+.3f mV", pre_trim);
        enable(pre_trim);
        follow(name, edges);
        check(edges == CYCLES, $sformatf("%s: done after %0d cycles, not %0d", name, edges, CYCLES));
        check(code == answer, $sformatf("%s: code %0d, not %0d", name, code, answer));
        check(half == 1'b0, {name, ": half after done"});
        if (in_range)
            check(residual_mv() >= -LSB / 2 && residual_mv() < LSB / 2,
                  $sformatf("%s: residual %.3f mV outside half an LSB", name, residual_mv()));
        repeat (5) @(posedge clk);
        #1 check(done && code == answer && !half, {name, ": code held"});
        $display("%s: code %0d, residual %+.3f mV, done after %0d cycles", name, code, residual_mv(),
                 edges);
    endtask

    // Wait for done, checking the outputs at every edge, and return the number of edges
    task automatic await_done(input string name, input int limit, output int edges);
        edges = 0;
        while (!done && edges < limit) begin
            @(posedge clk);
            edges++;
            #1 check_known(name);
        end
        check(done == 1'b1, $sformatf("%s: no done within %0d cycles", name, limit));
    endtask

    // Search once on a die and check the code against the dice file's range
    task automatic search_die(input int die, input int code_lo, input int code_expected, input int code_hi);
        int    edges;
        string name;
        name = $sformatf("die %0d", die);
        die_seed = seed * 1000 + die;
        use_die = 1'b1;
        enable(0.0);
        follow(name, edges);
        check(edges == CYCLES, $sformatf("%s: done after %0d cycles, not %0d", name, edges, CYCLES));
        check(code >= code_lo && code <= code_hi,
              $sformatf("%s: code %0d outside %0d to %0d", name, code, code_lo, code_hi));
        check(half == 1'b0, {name, ": half after done"});
        repeat (5) @(posedge clk);
        #1 check(done && !half && code >= code_lo && code <= code_hi, {name, ": code held"});
        $display("%s: code %0d, range %0d to %0d, noise-free %0d, done after %0d cycles", name, code,
                 code_lo, code_hi, code_expected, edges);
        use_die = 1'b0;
    endtask

    // Search on every die of the file named by +dice
    task automatic run_dice();
        string path;
        string line;
        string extra;
        int    file;
        int    fields;
        int    count;
        int    die;
        int    code_lo;
        int    code_expected;
        int    code_hi;
        byte   first;
        count = 0;
        if (!$value$plusargs("dice=%s", path)) begin
            check(1'b0, "no dice file named by a +dice plusarg");
            return;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            check(1'b0, {"cannot open the dice file ", path});
            return;
        end
        while ($fgets(line, file) > 0) begin
            first = " ";
            for (int i = 0; i < line.len(); i++)
                if (line[i] != " " && line[i] != "\t") begin
                    first = line[i];
                    break;
                end
            if (first == "#" || first == " " || first == "\n" || first == "\r") continue;
            fields = $sscanf(line, "%d %f %f %f %f %f %f %f %f %f %f %d %d %d %s", die, die_base,
                             die_step[0], die_step[1], die_step[2], die_step[3], die_step[4], die_step[5],
                             die_half, die_threshold, die_noise, code_lo, code_expected, code_hi, extra);
            if (fields != 14) begin
                if (line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
                check(1'b0, {"unreadable die line: ", line});
                break;
            end
            search_die(die, code_lo, code_expected, code_hi);
            count++;
        end
        $fclose(file);
        $display("largest noise draw: %.2f sigma", largest_draw);
        $display("dice run: %0d", count);
    endtask

    // Drop en after some cycles of a search, then search again
    task automatic restart(input int after, input real first, input real second);
        int    edges;
        string name;
        name = $sformatf("en falls after %0d cycles", after);
        enable(first);
        repeat (after) @(posedge clk);
        #10 en = 1'b0;
        #1 check_reset({name, ", at once"});
        repeat (3) @(posedge clk);
        #1 check_reset({name, ", held"});
        offset = second;
        mid_low();
        en = 1'b1;
        follow(name, edges);
        check(edges == CYCLES, $sformatf("%s: done after %0d cycles, not %0d", name, edges, CYCLES));
        check(code == expected_code(second), $sformatf("%s: code %0d, not %0d", name, code,
                                                       expected_code(second)));
        $display("%s: restarted, code %0d after %0d cycles", name, code, edges);
    endtask

    // Drop vcc_good for ten cycles: before done the search starts again, after done the code holds
    task automatic vcc_dip(input int after, input real first, input real second, input bit held);
        int    edges;
        int    answer;
        string name;
        name = $sformatf("vcc_good dips after %0d cycles", after);
        enable(first);
        repeat (after) @(posedge clk);
        #10 vcc_good = 1'b0;
        answer = code;
        offset = second;
        repeat (10) begin
            @(posedge clk);
            #1 check_known(name);
            if (held) check(done && code == answer, {name, ": held code kept during the dip"});
        end
        if (!held) check_reset({name, ", held in reset"});
        mid_low();
        vcc_good = 1'b1;
        if (held) begin
            repeat (LATE) @(posedge clk);
            #1 check(done && code == answer, {name, ": held code lost after the dip"});
            $display("%s: code %0d held", name, code);
        end else begin
            await_done(name, LATE, edges);
            check(code == expected_code(second), $sformatf("%s: code %0d, not %0d", name, code,
                                                           expected_code(second)));
            $display("%s: restarted, code %0d %0d cycles after the dip", name, code, edges);
        end
    endtask

    initial begin
        int   edges;
        int   answer;
        real  pre_trim;
        real  shift[4];

        $timeformat(-9, 1, " ns", 1);
        shift = '{-0.45, -0.2, 0.1, 0.4};
        if (!$value$plusargs("seed=%d", seed)) seed = 1;

        // Assert reset with no clock edge and look for unknowns
        // The outputs must start unknown, or the simulator has set the flip-flops and the reset
        // test proves nothing.
        $display("reset without clock");
        en = 1'b1;
        vcc_good = 1'b1;
        #0.5 check({code, half, done} === 8'bx, "outputs known before reset");
        #0.5 vddd_good = 1'b0;
        #1 check_reset("before the first clock edge");

        // Run the known answers
        $display("known answers");
        search(10.0, 25, 1'b1);
        search(0.0, 32, 1'b1);
        search(-10.0, 39, 1'b1);
        search(48.0, 0, 1'b1);
        search(-47.0, 63, 1'b1);
        search(60.0, 0, 1'b0);
        search(-60.0, 63, 1'b0);

        // Land on every code
        $display("every code");
        for (int target = 0; target < 64; target++) begin
            pre_trim = (MID - target - shift[target % 4]) * LSB;
            search(pre_trim, target, 1'b1);
        end

        // Search on the dice
        $display("dice");
        run_dice();

        // Wait at mid-scale while vcc_good is late, then search
        $display("en strapped high, vcc_good late");
        offset = 10.0;
        power_down(3);
        vcc_good = 1'b0;
        repeat (3 + D) @(posedge clk);
        mid_low();
        en = 1'b1;
        repeat (60) begin
            @(posedge clk);
            #1 check_reset("vcc_good still low");
        end
        mid_low();
        vcc_good = 1'b1;
        await_done("vcc_good late", LATE, edges);
        check(code == 6'd25, $sformatf("vcc_good late: code %0d, not 25", code));
        $display("vcc_good late: code %0d after %0d cycles", code, edges);

        // Hold off while en is late
        $display("vcc_good high, en late");
        power_down(3);
        mid_low();
        vcc_good = 1'b1;
        repeat (20) begin
            @(posedge clk);
            #1 check_reset("en still low");
        end
        mid_low();
        en = 1'b1;
        follow("en late", edges);
        check(edges == CYCLES && code == 6'd25, "en late: search");
        $display("en late: code %0d after %0d cycles", code, edges);

        // Hold reset while vddd rises last with en and vcc_good already high
        $display("vddd_good late");
        power_down(3);
        vddd_good = 1'b0;
        mid_low();
        en = 1'b1;
        vcc_good = 1'b1;
        repeat (20) begin
            @(posedge clk);
            #1 check_reset("vddd_good still low");
        end
        mid_low();
        vddd_good = 1'b1;
        await_done("vddd_good late", LATE, edges);
        check(code == 6'd25, "vddd_good late: search");
        $display("vddd_good late: code %0d after %0d cycles", code, edges);

        // Clear a held code when vddd_good falls
        $display("vddd_good falls after done");
        #1 vddd_good = 1'b0;
        #1 check_reset("vddd_good fell after done");
        mid_low();
        vddd_good = 1'b1;
        await_done("vddd_good back", LATE, edges);
        check(code == 6'd25, "vddd_good back: search");

        // Restart on a fall of en
        $display("restarts");
        restart(1, 10.0, -20.0);
        restart(20, 10.0, -20.0);
        restart(34, 30.0, 10.0);
        restart(40, -30.0, 10.0);

        // Restart on a vcc dip before done, keep the code after it
        $display("vcc_good dips");
        vcc_dip(1, 10.0, -20.0, 1'b0);
        vcc_dip(14, 10.0, -20.0, 1'b0);
        vcc_dip(27, -30.0, 5.0, 1'b0);
        vcc_dip(40, 40.0, -5.0, 1'b1);
        vcc_dip(80, -12.0, 20.0, 1'b1);

        // Ignore a vcc_good glitch shorter than the deglitch
        $display("vcc_good glitch");
        enable(-20.0);
        repeat (22) @(posedge clk);
        #20 vcc_good = 1'b0;
        repeat (D - 1) @(posedge clk);
        #3 vcc_good = 1'b1;
        await_done("vcc_good glitch", CYCLES, edges);
        check(edges == CYCLES - 22 - D + 1 && code == expected_code(-20.0), "vcc_good glitch: search kept");
        $display("vcc_good glitch: code %0d", code);

        // Ride through 50 MHz ripple on vcc_good during a search
        $display("vcc_good ripple");
        enable(7.0);
        repeat (8) @(posedge clk);
        fork
            begin
                repeat (40) begin
                    #10 vcc_good = 1'b0;
                    #10 vcc_good = 1'b1;
                end
            end
            begin
                await_done("vcc_good ripple", LATE, edges);
            end
        join
        check(code == expected_code(7.0), $sformatf("vcc_good ripple: code %0d, not %0d", code,
                                                    expected_code(7.0)));
        $display("vcc_good ripple: code %0d", code);

        // Rerun the search on a recalibration request, with en kept high
        $display("recalibration request");
        enable(15.0);
        follow("before the request", edges);
        answer = code;
        check(answer == expected_code(15.0), "before the request: search");
        offset = -8.0;
        repeat (3) @(posedge clk);
        #1 check(done && code == answer, "request not yet made: code held");
        mid_low();
        recal = 1'b1;
        repeat (4) @(posedge clk);
        #1 check(!done && code == 6'd32 && half, "request: search restarted");
        recal = 1'b0;
        await_done("recalibration", LATE, edges);
        check(code == expected_code(-8.0), $sformatf("recalibration: code %0d, not %0d", code,
                                                     expected_code(-8.0)));
        check(edges + 4 <= CYCLES + 3, $sformatf("recalibration: done after %0d cycles", edges + 4));
        $display("recalibration: code %0d, %0d cycles after the request", code, edges + 4);

        // Take a request held high through the search it starts as one request
        mid_low();
        recal = 1'b1;
        repeat (4) @(posedge clk);
        await_done("request held", LATE, edges);
        repeat (10) @(posedge clk);
        #1 check(done && code == expected_code(-8.0), "request held high: one search only");
        recal = 1'b0;

        // Report
        $display("unknown_outputs = %0d", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(0);
        $finish(0);
    end

endmodule
