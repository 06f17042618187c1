// test case: views/verilog/widedrive__inv_8.v with a specify block at small.lib's cell_rise and cell_fall [3][3]
`timescale 1ns / 1ps
`celldefine
module widedrive__inv_8 (
    Y,
    A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif

    not (Y, A);
    specify
        // tt_025C_1v80 cell_rise and cell_fall at input transition 0.1224740 ns and load 0.0227538 pF
        (A => Y) = (0.0943, 0.0500);
    endspecify
endmodule
`endcelldefine
