// SAR testbench
`timescale 1ns / 1ps

module sar_tb;

    localparam int  W = 10;
    localparam int  K = 4;
    localparam int  CYCLES = 2 + W + 6 * K;
    localparam real PERIOD = 50.0;
    localparam real LSB = 1.52;
    localparam int  MID = 32;

    logic       clk = 1'b0;
    logic       en;
    logic       vcc_good;
    logic       cmp;
    logic [5:0] code;
    logic       half;
    logic       done;

    real offset = 0.0;
    int  passed = 0;
    int  failed = 0;
    int  unknown = 0;

    // Run the synthesised netlist, which has no parameters, with GATE_LEVEL defined
`ifdef GATE_LEVEL
    sar dut (.*);
`else
    sar #(.W(W), .K(K)) dut (.*);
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

    // Decide while clk is low, as the StrongARM does
    always @(negedge clk) begin
        #2 cmp = (out_mv() >= 0.0);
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

    task automatic power_down(input int cycles);
        en = 1'b0;
        vcc_good = 1'b0;
        #1 check_reset("after en and vcc_good fall");
        repeat (cycles) @(posedge clk);
        #1 check_reset("held in reset");
    endtask

    // Wait a little past the falling edge so that inputs never move with clk
    task automatic mid_low();
        @(negedge clk);
        #5;
    endtask

    // Count rising edges from release to done, checking each step of the sequence
    task automatic follow(input string name, output int edges);
        edges = 0;
        while (!done && edges < CYCLES + 10) begin
            @(posedge clk);
            edges++;
            #1;
            check_known(name);
            if (edges < 2) check(half == 1'b0, {name, ": half before release"});
            else if (!done) check(half == 1'b1, {name, ": half during search"});
            if (edges < 2 + W + K) check(code == 6'd32, {name, ": code mid-scale while settling"});
            if (!done) check(edges < CYCLES, {name, ": done late"});
        end
    endtask

    // Run one search from reset and check its result
    task automatic search(input real pre_trim, input int answer, input bit in_range);
        int    edges;
        string name;
        name = $sformatf("search %+.3f mV", pre_trim);
        offset = pre_trim;
        power_down(3);
        mid_low();
        en = 1'b1;
        vcc_good = 1'b1;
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

    // Drop en or vcc_good after some cycles of a search, then search again
    task automatic restart(input bit drop_en, input int after, input real first, input real second);
        int    edges;
        string name;
        if (drop_en) name = $sformatf("en falls after %0d cycles", after);
        else name = $sformatf("vcc_good falls after %0d cycles", after);
        offset = first;
        power_down(3);
        mid_low();
        en = 1'b1;
        vcc_good = 1'b1;
        repeat (after) @(posedge clk);
        #10;
        if (drop_en) en = 1'b0;
        else vcc_good = 1'b0;
        #1 check_reset({name, ", at once"});
        repeat (3) @(posedge clk);
        #1 check_reset({name, ", held"});
        offset = second;
        mid_low();
        en = 1'b1;
        vcc_good = 1'b1;
        follow(name, edges);
        check(edges == CYCLES, $sformatf("%s: done after %0d cycles, not %0d", name, edges, CYCLES));
        check(code == expected_code(second), $sformatf("%s: code %0d, not %0d", name, code,
                                                       expected_code(second)));
        $display("%s: restarted, code %0d after %0d cycles", name, code, edges);
    endtask

    initial begin
        int   edges;
        real  pre_trim;
        real  shift[4];

        $timeformat(-9, 1, " ns", 1);
        shift = '{-0.45, -0.2, 0.1, 0.4};

        // Assert reset with no clock edge and look for unknowns
        $display("reset without clock");
        en = 1'b1;
        #1 vcc_good = 1'b0;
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

        // Hold off while vcc_good is late
        $display("en strapped high, vcc_good late");
        offset = 10.0;
        power_down(3);
        mid_low();
        en = 1'b1;
        repeat (60) begin
            @(posedge clk);
            #1 check_reset("vcc_good still low");
        end
        mid_low();
        vcc_good = 1'b1;
        follow("vcc_good late", edges);
        check(edges == CYCLES, $sformatf("vcc_good late: done after %0d cycles", edges));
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

        // Restart on a fall of either enable
        $display("restarts");
        restart(1'b1, 1, 10.0, -20.0);
        restart(1'b1, 20, 10.0, -20.0);
        restart(1'b1, 34, 30.0, 10.0);
        restart(1'b1, 40, -30.0, 10.0);
        restart(1'b0, 1, 10.0, -20.0);
        restart(1'b0, 14, 10.0, -20.0);
        restart(1'b0, 27, -30.0, 5.0);
        restart(1'b0, 40, 40.0, -5.0);

        // Restart on a short drop of vcc_good
        $display("vcc_good glitch");
        offset = -20.0;
        power_down(3);
        mid_low();
        en = 1'b1;
        vcc_good = 1'b1;
        repeat (22) @(posedge clk);
        #20 vcc_good = 1'b0;
        #1 check_reset("vcc_good glitch, at once");
        #3 vcc_good = 1'b1;
        follow("vcc_good glitch", edges);
        check(edges == CYCLES && code == expected_code(-20.0), "vcc_good glitch: search");
        $display("vcc_good glitch: code %0d after %0d cycles", code, edges);

        // Report
        $display("unknown_outputs = %0d", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(0);
        $finish(0);
    end

endmodule
