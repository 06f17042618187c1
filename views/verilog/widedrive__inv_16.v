// Written by widedrive build from cells/sizing.toml and views/lib/widedrive__tt_025C_1v80.lib; do not edit.
`timescale 1ns / 1ps
`celldefine
module widedrive__inv_16 (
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
        // tt_025C_1v80 cell_rise and cell_fall at input transition 0.122474 ns and load 0.0289986 pF
        (A => Y) = (0.0632, 0.0357);
    endspecify
endmodule
`endcelldefine
