* ideal 1p array whose capacitor line lost its second plate
.subckt mim_1p TOP BOT
c1 TOP 1p
.ends mim_1p
.subckt mim_2p TOP BOT
c1 TOP 1p
.ends mim_2p
