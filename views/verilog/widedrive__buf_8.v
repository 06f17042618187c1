// Written by widedrive build from cells/sizing.toml and tech/sky130.rules; do not edit.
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
endmodule
`endcelldefine
