// Written by widedrive build from cells/sizing.toml and views/lib/widedrive__tt_025C_1v80.lib; do not edit.
`timescale 1ns / 1ps
`celldefine
module widedrive__buf_8 (
    X,
    A
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input A;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif

    buf (X, A);

    specify
        // tt_025C_1v80 cell_rise and cell_fall at input transition 0.223607 ns and load 0.05 pF
        (A => X) = (0.1400, 0.1965);
    endspecify
endmodule
`endcelldefine
