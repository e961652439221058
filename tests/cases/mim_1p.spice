* ideal 1p array under both cell names, one capacitor between the plates
.subckt mim_1p TOP BOT
c1 TOP BOT 1p
.ends mim_1p
.subckt mim_2p TOP BOT
c1 TOP BOT 1p
.ends mim_2p
