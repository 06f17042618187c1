# taps_pass.def with the tap of the upper row 14.49 um from the double-height cell
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tap_distance ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 46000 5440 ) ;

ROW ROW_0 unithd 0 0 N DO 100 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 0 2720 FS DO 100 BY 1 STEP 460 0 ;
ROW ROW_D0 widedrive_dbl 0 0 N DO 100 BY 1 STEP 460 0 ;

COMPONENTS 6 ;
- TAP_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 9200 0 ) N ;
- TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( 29440 2720 ) FS ;
- u_inv widedrive__inv_8 + FIXED ( 13800 0 ) N ;
- _1_ sky130_fd_sc_hd__inv_1 + PLACED ( 2760 0 ) N ;
- FILLER_0 sky130_fd_sc_hd__fill_1 + PLACED ( 40020 0 ) N ;
- FILLER_1 sky130_fd_sc_hd__decap_4 + PLACED ( 40020 2720 ) FS ;
END COMPONENTS

END DESIGN
