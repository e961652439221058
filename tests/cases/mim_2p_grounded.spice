* ideal 2p array with 0.5p from each plate to ground, which the bench must not count
.subckt mim_2p TOP BOT
c1 TOP BOT 2p
ctop TOP 0 0.5p
cbot BOT 0 0.5p
.ends mim_2p
