magic
tech sky130A
magscale 1 2
timestamp 0
<< nmos >>
rect 80 0 180 400
<< ndiff >>
rect 0 0 80 400
rect 180 0 260 400
<< ndiffc >>
rect 23 20 57 380
rect 203 20 237 380
<< poly >>
rect 80 -40 180 0
rect 80 400 180 540
<< polycont >>
rect 113 482 147 516
<< locali >>
rect 23 0 57 400
rect 203 0 237 400
rect 97 482 163 516
<< viali >>
rect 23 20 57 380
rect 203 20 237 380
rect 113 482 147 516
<< metal1 >>
rect 17 8 63 392
rect 197 8 243 392
rect 103 455 157 540
<< labels >>
flabel metal1 s 17 8 63 392 0 FreeSans 80 0 0 0 S
port 3 nsew signal bidirectional
flabel metal1 s 103 455 157 540 0 FreeSans 80 0 0 0 G
port 2 nsew signal bidirectional
flabel metal1 s 197 8 243 392 0 FreeSans 80 0 0 0 D
port 1 nsew signal bidirectional
<< properties >>
string FIXED_BBOX -78 -90 338 590
<< end >>
