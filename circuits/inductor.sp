* lumped inductor, q = 10 at 7.25 ghz (r = 2 pi f l / 10)
.subckt inductor p n l=1n
l1 p mid {l}
r1 mid n {4.5553e9*l}
.ends inductor
