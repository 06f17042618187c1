magic
# deliberate test case: a .mag whose second metal1 rectangle has a word for a coordinate
tech sky130A
magscale 1 2
timestamp 946684800
<< metal1 >>
rect 0 -48 552 48
rect 0 four 552 592
<< properties >>
string FIXED_BBOX 0 0 552 1088
<< end >>
