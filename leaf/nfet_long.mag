magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 80 0 880 200
<< ndiff >>
rect 0 0 80 200
rect 880 0 960 200
<< ndiffc >>
rect 23 20 57 180
rect 903 20 937 180
<< poly >>
rect 80 -40 880 0
rect 80 200 880 250
rect 420 250 540 330
<< polycont >>
rect 463 272 497 306
<< locali >>
rect 23 0 57 200
rect 903 0 937 200
rect 447 272 513 306
<< viali >>
rect 23 20 57 180
rect 903 20 937 180
rect 463 272 497 306
<< metal1 >>
rect 17 8 63 192
rect 897 8 943 192
rect 430 260 530 318
<< labels >>
flabel metal1 s 17 8 63 192 0 FreeSans 80 0 0 0 S
port 3 nsew signal bidirectional
flabel metal1 s 430 260 530 318 0 FreeSans 80 0 0 0 G
port 2 nsew signal bidirectional
flabel metal1 s 897 8 943 192 0 FreeSans 80 0 0 0 D
port 1 nsew signal bidirectional
<< properties >>
string FIXED_BBOX -40 -90 1000 380
<< end >>
