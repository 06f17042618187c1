* positive-edge TSPC D flip-flop, Fig. 1(c) of Larsson and Svensson, "Noise in Digital Dynamic CMOS Circuits"
* QB is the inverse of D at the rising edge of CLK. Each stage is sized for the next flip-flop
* on QB, with its stacked transistors at twice the width of a single one.

.subckt widedrive_tspc_dff D CLK QB VPWR VGND

* p latch: X follows the inverse of D while CLK is low
xp1 s1 D VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 pd=2.26 as=0.0882 ps=1.05
xp2 X CLK s1 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 pd=2.26 as=0.0882 ps=1.05
xn1 X D VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 pd=1.42 as=0.1218 ps=1.42

* precharged n stage: Y is precharged while CLK is low and evaluates X when CLK rises
xp3 Y CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 pd=2.26 as=0.2436 ps=2.26
xn2 Y CLK s2 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 pd=2.26 as=0.0882 ps=1.05
xn3 s2 X VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 pd=1.05 as=0.2436 ps=2.26

* n latch: QB is the inverse of Y while CLK is high and holds while it is low
xp4 QB Y VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 pd=2.26 as=0.2436 ps=2.26
xn4 QB CLK s3 VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 pd=2.26 as=0.0882 ps=1.05
xn5 s3 Y VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.0882 pd=1.05 as=0.2436 ps=2.26

.ends widedrive_tspc_dff
