magic
tech sky130A
magscale 1 2
timestamp 0
<< nbase >>
rect 142 142 674 674
<< pdiff >>
rect 340 340 476 476
<< pdiffc >>
rect 391 391 425 425
<< psubdiff >>
rect 0 0 816 82
rect 0 734 816 816
rect 0 82 82 734
rect 734 82 816 734
<< nsubdiff >>
rect 178 178 638 260
rect 178 556 638 638
rect 178 260 260 556
rect 556 260 638 556
<< psubdiffcont >>
rect 158 758 658 792
rect 158 24 658 58
rect 24 158 58 658
rect 758 158 792 658
<< nsubdiffcont >>
rect 288 580 528 614
rect 288 202 528 236
rect 202 288 236 528
rect 580 288 614 528
<< locali >>
rect 374 374 442 442
rect 194 194 622 244
rect 194 572 622 622
rect 194 244 244 572
rect 572 244 622 572
rect 0 0 816 66
rect 0 750 816 816
rect 0 66 66 750
rect 750 66 816 750
<< viali >>
rect 391 391 425 425
rect 308 580 508 614
rect 178 24 638 58
<< metal1 >>
rect 374 374 442 442
rect 288 572 528 622
rect 158 16 658 66
<< labels >>
flabel metal1 s 374 374 442 442 0 FreeSans 80 0 0 0 E
port 1 nsew signal bidirectional
flabel metal1 s 288 572 528 622 0 FreeSans 80 0 0 0 B
port 2 nsew signal bidirectional
flabel metal1 s 158 16 658 66 0 FreeSans 80 0 0 0 C
port 3 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 816 816
<< end >>
