module titrel_rotation (
    input  logic        p2,
    input  logic        p2d,
    input  logic        rstn,
    input  logic [29:0] t,
    output logic [29:0] s,
    output logic [29:0] sb,
    output logic [4:0]  code
);
    localparam int Elements = 30;

    logic [4:0]  pointer;
    logic [29:0] selection;
    logic [29:0] rotated;
    logic [4:0]  count;
    logic [5:0]  sum;
    logic [4:0]  next_pointer;

    // the pointer is also held one-hot, so the T-to-S path is one AND-OR per element
    for (genvar i = 0; i < Elements; i++) begin : element
        logic [29:0] taps;
        for (genvar k = 0; k < Elements; k++) begin : tap
            assign taps[k] = t[(i + Elements - k) % Elements];
        end
        assign rotated[i] = |(selection & taps);
    end

    // open only from the rise of P2 to the rise of P2D, so S moves once a cycle with every decision in, and a
    // late comparator cannot move an element while the DACs use it. Left open through phase 1, S followed the
    // comparators' reset and each staggered decision, which cost the loop testbench a quarter more time points.
    // (the Verilator linter reports NOLATCH here although the block holds s; Yosys infers the latch)
    /* verilator lint_off NOLATCH */
    always_latch begin
        if (p2 && !p2d) s = rotated;
    end
    /* verilator lint_on NOLATCH */

    assign sb = ~s;

    // level as a count, so a bubbled word keeps its value
    always_comb begin
        count = '0;
        for (int i = 0; i < Elements; i++) count = count + 5'(s[i]);
    end

    assign sum = 6'(pointer) + 6'(count);
    assign next_pointer = (sum >= 6'(Elements)) ? 5'(sum - 6'(Elements)) : 5'(sum);

    always_ff @(negedge p2 or negedge rstn) begin
        if (!rstn) begin
            pointer   <= '0;
            selection <= 30'(1);
            code      <= '0;
        end else begin
            pointer   <= next_pointer;
            selection <= 30'(1) << next_pointer;
            code      <= count;
        end
    end
endmodule
