// Written by widedrive build from cells/sizing.toml and views/lib/widedrive__tt_025C_1v80.lib; do not edit.
`timescale 1ns / 1ps
`celldefine
module widedrive__clkbuf_16 (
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
        // tt_025C_1v80 cell_rise and cell_fall at input transition 0.122474 ns and load 0.0276739 pF
        (A => X) = (0.1227, 0.1571);
    endspecify
endmodule
`endcelldefine
