magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -32 -90 592 580
<< pmoslvt >>
rect 80 0 480 400
<< pdiff >>
rect 0 0 80 400
rect 480 0 560 400
<< pdiffc >>
rect 23 20 57 380
rect 503 20 537 380
<< poly >>
rect 80 -40 480 0
rect 80 400 480 450
rect 220 450 340 530
<< polycont >>
rect 263 472 297 506
<< locali >>
rect 23 0 57 400
rect 503 0 537 400
rect 247 472 313 506
<< viali >>
rect 23 20 57 380
rect 503 20 537 380
rect 263 472 297 506
<< metal1 >>
rect 17 8 63 392
rect 497 8 543 392
rect 230 460 330 518
<< labels >>
flabel metal1 s 17 8 63 392 0 FreeSans 80 0 0 0 S
port 3 nsew signal bidirectional
flabel metal1 s 230 460 330 518 0 FreeSans 80 0 0 0 G
port 2 nsew signal bidirectional
flabel metal1 s 497 8 543 392 0 FreeSans 80 0 0 0 D
port 1 nsew signal bidirectional
<< properties >>
string FIXED_BBOX -32 -90 592 580
<< end >>
