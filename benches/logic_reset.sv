`timescale 1ns / 1ps

module logic_reset;
    localparam int ResetCycles = 3;
    localparam int RunCycles = 8;
    localparam int Reads = 4;
    localparam int Bits = 30 + 30 + 5;

    logic        p2 = 0, p2d = 0, rstn = 0;
    logic [29:0] t = 'x;
    logic [29:0] s, sb;
    logic [4:0]  code;

    titrel_rotation dut (.p2, .p2d, .rstn, .t, .s, .sb, .code);

    int reads = 0;
    int unknown = 0;
    int cycle = 0;

    task automatic read_outputs(input string when);
        logic [Bits - 1:0] outputs;
        outputs = {code, s, sb};
        reads++;
        for (int bit_index = 0; bit_index < Bits; bit_index++) begin
            if ((^outputs[bit_index]) === 1'bx) begin
                unknown++;
                if (unknown <= 20) $display("unknown: bit %0d of {code, s, sb} %s in cycle %0d", bit_index, when, cycle);
            end
        end
    endtask

    // one period, T unknown until the comparators first decide, RSTN released while P1 is high
    task automatic run_cycle(input logic [29:0] word, input bit ends_reset);
        #20 if (ends_reset) rstn = 1;
        #41.3 t = word;
        #6.7 p2 = 1;
        #2 p2d = 1;
        #1 if (cycle > 0) read_outputs("after P2D rises");
        #50 p2 = 0;
        #1 if (cycle > 0) read_outputs("after P2 falls");
        #1 p2d = 0;
        #1 if (cycle > 0) read_outputs("after P2D falls");
        #1 t = '0;
        if (cycle > 0) read_outputs("at P1");
        cycle++;
    endtask

    initial begin
        int seed = 7;

        // power-up: latch and registers unknown, phases running, RSTN low
        for (int k = 0; k < ResetCycles; k++) run_cycle(30'($random(seed)), 0);

        // release, then clean codes
        for (int k = 0; k < RunCycles; k++) begin
            int level = $unsigned($random(seed)) % 31;
            run_cycle(30'((31'(1) << level) - 31'(1)), k == 0);
        end

        $display("reads = %0d", reads);
        $display("planned = %0d", (ResetCycles + RunCycles - 1) * Reads);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
