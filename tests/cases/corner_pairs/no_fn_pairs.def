# pairs.def with the rise FN pair in mixed flips and the right cell of the fall FN pair one site apart
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN corner_pairs ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 70000 21760 ) ;

ROW row_0 widedrive_dbl 0 0 N DO 152 BY 1 STEP 460 0 ;
ROW row_1 widedrive_dbl 0 5440 FS DO 152 BY 1 STEP 460 0 ;
ROW row_2 widedrive_dbl 0 10880 N DO 152 BY 1 STEP 460 0 ;
ROW row_3 widedrive_dbl 0 16320 FS DO 152 BY 1 STEP 460 0 ;

COMPONENTS 8 ;
- rise_n_left widedrive__clkbuf_16 + PLACED ( 4600 0 ) N ;
- rise_n_right widedrive__clkinv_16 + FIXED ( 10120 5440 ) FS ;
- fall_n_left widedrive__clkinv_16 + FIXED ( 30360 5440 ) FS ;
- fall_n_right widedrive__buf_8 + FIXED ( 35420 0 ) N ;
- rise_fn_left widedrive__buf_8 + FIXED ( 4600 10880 ) FN ;
- rise_fn_right widedrive__inv_8 + FIXED ( 8740 16320 ) FS ;
- fall_fn_left widedrive__inv_8 + FIXED ( 30360 16320 ) S ;
- fall_fn_right widedrive__clkbuf_16 + FIXED ( 33580 10880 ) FN ;
END COMPONENTS

END DESIGN
