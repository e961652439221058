magic
tech sky130A
magscale 1 2
timestamp 0
<< metal3 >>
rect 0 0 2600 2600
<< mimcap >>
rect 200 200 2400 2400
<< mimcapcontact >>
rect 1220 300 1380 2300
<< metal4 >>
rect 1200 200 1400 2400
<< labels >>
flabel metal4 s 1200 200 1400 2400 0 FreeSans 400 0 0 0 TOP
port 1 nsew signal bidirectional
flabel metal3 s 0 0 200 2600 0 FreeSans 400 0 0 0 BOT
port 2 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 2600 2600
<< end >>
