`timescale 1ns / 1ps

module logic_tb;
    localparam int Elements = 30;
    localparam int Levels = Elements + 1;
    localparam int LongRun = 12000;

    // checks per cycle: S, SB, level after P2D, S and SB held, CODE, and balance where the codes are clean
    localparam int Planned = 3
                           + Elements * Levels * 7 + Elements * Levels
                           + Elements * (Levels - 2) * 6
                           + LongRun * 7;

    logic        p2 = 0, p2d = 0, rstn = 0;
    logic [29:0] t = '0;
    logic [29:0] s, sb;
    logic [4:0]  code;

    titrel_rotation dut (.p2, .p2d, .rstn, .t, .s, .sb, .code);

    // reference: elements in the order in which comparators 1 to 30 select them
    int order[$];
    int uses[Elements];
    bit visited[Elements][Levels];
    int checks = 0;
    int failures = 0;
    int cycle = 0;
    int seed = 20240611;

    task automatic check(input string what, input logic [31:0] actual, input logic [31:0] expected);
        checks++;
        if (actual !== expected) begin
            failures++;
            if (failures <= 20)
                $display("fail: %s in cycle %0d: %h, expected %h", what, cycle, actual, expected);
        end
    endtask

    function automatic logic [29:0] thermometer(input int level);
        return 30'((31'(1) << level) - 31'(1));
    endfunction

    function automatic logic [29:0] selected(input logic [29:0] word);
        logic [29:0] elements = 'x;
        for (int k = 0; k < Elements; k++) elements[order[k]] = word[k];
        return elements;
    endfunction

    function automatic int popcount(input logic [29:0] word);
        int n = 0;
        for (int k = 0; k < Elements; k++) n += (word[k] === 1'b1);
        return n;
    endfunction

    task automatic start;
        order.delete();
        for (int e = 0; e < Elements; e++) begin
            order.push_back(e);
            uses[e] = 0;
        end
    endtask

    // one period as the clock buffer drives it, T reset by PL's fall at P1
    task automatic run_cycle(input logic [29:0] word, input logic [29:0] late_word, input bit balance);
        logic [29:0] expected;
        int level, fewest, most;

        t = '0;
        #61.3 t = word;
        #6.7 p2 = 1;
        #2 p2d = 1;
        expected = selected(word);
        level = popcount(word);

        #1;
        check("S", 32'(s), 32'(expected));
        check("SB", {2'b0, sb}, {2'b0, ~expected});
        check("level", $countones(s), level);

        // a late comparator must not reach S while P2D is high
        #9 t = late_word;
        #38;
        check("S held", 32'(s), 32'(expected));
        check("SB held", {2'b0, sb}, {2'b0, ~s});

        #3 p2 = 0;
        #1;
        check("CODE", 32'(code), level);
        repeat (level) order.push_back(order.pop_front());

        if (balance) begin
            fewest = LongRun;
            most = 0;
            for (int e = 0; e < Elements; e++) begin
                uses[e] += (s[e] === 1'b1);
                fewest = (uses[e] < fewest) ? uses[e] : fewest;
                most = (uses[e] > most) ? uses[e] : most;
            end
            check("element use within one", most - fewest <= 1, 1);
        end

        #1 p2d = 0;
        #2;
        cycle++;
    endtask

    task automatic reset_cycle;
        rstn = 0;
        t = '0;
        #68 p2 = 1;
        #2 p2d = 1;
        #51 p2 = 0;
        #1 check("CODE in reset", 32'(code), 0);
        #1 p2d = 0;
        #1 rstn = 1;
        #1;
        start();
        cycle++;
    endtask

    initial begin
        int pointer, level, found;
        logic [29:0] word;

        // power-up with RSTN low and the phases running
        start();
        reset_cycle();

        // every code at every pointer: code 0, then 30, then the largest code not yet used there
        while (1) begin
            pointer = order[0];
            found = -1;
            if (!visited[pointer][0]) found = 0;
            else if (!visited[pointer][Elements]) found = Elements;
            else for (level = Elements - 1; level > 0 && found < 0; level--)
                if (!visited[pointer][level]) found = level;
            if (found < 0) break;
            visited[pointer][found] = 1;
            word = thermometer(found);
            run_cycle(word, ~word, 1);
        end
        for (pointer = 0; pointer < Elements; pointer++)
            for (level = 0; level < Levels; level++)
                check("pair visited", visited[pointer][level], 1);

        // bubbled words: comparators at the top of the code swapped, every code 1 to 29 at every pointer
        reset_cycle();
        for (pointer = 0; pointer < Elements; pointer++)
            for (level = 0; level < Levels; level++)
                visited[pointer][level] = 0;
        while (1) begin
            pointer = order[0];
            found = -1;
            for (level = Elements - 1; level > 0 && found < 0; level--)
                if (!visited[pointer][level]) found = level;
            if (found < 0) break;
            visited[pointer][found] = 1;
            word = thermometer(found);
            word[found - 1] = 0;
            word[found] = 1;
            run_cycle(word, ~word, 0);
        end

        // long run of clean codes with random late comparators
        reset_cycle();
        repeat (LongRun) begin
            level = $unsigned($random(seed)) % Levels;
            run_cycle(thermometer(level), 30'($random(seed)), 1);
        end

        $display("checks = %0d", checks);
        $display("planned = %0d", Planned);
        if (checks < Planned) begin
            $display("fail: %0d checks ran, %0d planned", checks, Planned);
            failures++;
        end
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
