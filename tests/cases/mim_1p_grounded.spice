* ideal 1p array with 0.5p from each plate to ground, which the bench must not count
.subckt mim_1p TOP BOT
c1 TOP BOT 1p
ctop TOP 0 0.5p
cbot BOT 0 0.5p
.ends mim_1p
