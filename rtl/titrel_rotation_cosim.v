// ports for ngspice's d_cosim through Verilator
//
// The installed Verilator shim writes input bit (msb - index) and shifts a C int, so every port here is
// zero-based and at most 31 bits wide. The shim lays the ports end to end in the order of vlnggen's headers
// (8-bit ports first, then this file's order), which the Makefile checks. A deck lists each port from its msb:
// inputs [p2 p2d rstn t30 .. t1], outputs [code4 .. code0 s30 .. s1 sb30 .. sb1].
module titrel_rotation_cosim (
    input  wire [2:0]  ctl,
    input  wire [29:0] t,
    output wire [4:0]  code,
    output wire [29:0] s,
    output wire [29:0] sb
);
    titrel_rotation rotation (
        .p2   (ctl[2]),
        .p2d  (ctl[1]),
        .rstn (ctl[0]),
        .t    (t),
        .s    (s),
        .sb   (sb),
        .code (code)
    );
endmodule
