magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 208 82
<< psubdiffcont >>
rect 87 24 121 58
<< locali >>
rect 0 24 208 58
<< viali >>
rect 87 24 121 58
<< metal1 >>
rect 0 18 208 64
<< labels >>
flabel metal1 s 0 18 208 64 0 FreeSans 80 0 0 0 B
port 1 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 -20 208 102
<< end >>
