magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -50 -50 132 132
<< nsubdiff >>
rect 0 0 82 82
<< nsubdiffcont >>
rect 24 24 58 58
<< locali >>
rect 0 0 82 82
<< viali >>
rect 24 24 58 58
<< metal1 >>
rect 0 0 82 82
<< labels >>
flabel metal1 s 0 0 82 82 0 FreeSans 80 0 0 0 B
port 1 nsew signal bidirectional
<< properties >>
string FIXED_BBOX -20 -20 102 102
<< end >>
