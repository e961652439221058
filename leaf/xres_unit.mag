magic
tech sky130A
magscale 1 2
timestamp 0
<< xpolycontact >>
rect 35 100 173 532
rect 35 1500 173 1932
<< xpolyres >>
rect 35 532 173 1500
<< viali >>
rect 69 140 139 492
rect 69 1540 139 1892
<< metal1 >>
rect 35 110 173 522
rect 35 1510 173 1922
<< labels >>
flabel metal1 s 35 110 173 522 0 FreeSans 80 0 0 0 A
port 1 nsew signal bidirectional
flabel metal1 s 35 1510 173 1922 0 FreeSans 80 0 0 0 B
port 2 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 208 2032
<< end >>
