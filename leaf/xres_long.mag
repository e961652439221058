magic
tech sky130A
magscale 1 2
timestamp 0
<< xpolycontact >>
rect 35 100 173 532
rect 35 5300 173 5732
<< xpolyres >>
rect 35 532 173 5300
<< viali >>
rect 69 140 139 492
rect 69 5340 139 5692
<< metal1 >>
rect 35 110 173 522
rect 35 5310 173 5722
<< labels >>
flabel metal1 s 35 110 173 522 0 FreeSans 80 0 0 0 A
port 1 nsew signal bidirectional
flabel metal1 s 35 5310 173 5722 0 FreeSans 80 0 0 0 B
port 2 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 208 5832
<< end >>
