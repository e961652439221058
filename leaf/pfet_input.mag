magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -78 -90 338 1190
<< pmos >>
rect 80 0 180 1000
<< pdiff >>
rect 0 0 80 1000
rect 180 0 260 1000
<< pdiffc >>
rect 23 20 57 980
rect 203 20 237 980
<< poly >>
rect 80 -40 180 0
rect 80 1000 180 1140
<< polycont >>
rect 113 1082 147 1116
<< locali >>
rect 23 0 57 1000
rect 203 0 237 1000
rect 97 1082 163 1116
<< viali >>
rect 23 20 57 980
rect 203 20 237 980
rect 113 1082 147 1116
<< metal1 >>
rect 17 8 63 992
rect 197 8 243 992
rect 103 1055 157 1140
<< labels >>
flabel metal1 s 17 8 63 992 0 FreeSans 80 0 0 0 S
port 3 nsew signal bidirectional
flabel metal1 s 103 1055 157 1140 0 FreeSans 80 0 0 0 G
port 2 nsew signal bidirectional
flabel metal1 s 197 8 243 992 0 FreeSans 80 0 0 0 D
port 1 nsew signal bidirectional
<< properties >>
string FIXED_BBOX -78 -90 338 1190
<< end >>
