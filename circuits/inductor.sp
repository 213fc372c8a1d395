* lumped inductor, q = 10 at 7.25 ghz (r = 2 pi f l / 10)
.subckt inductor p n l=1n
l1 p mid {l}
r1 mid n {4.5553e9*l}
.ends inductor

* the five of the amplifier, outside the drawn core
.subckt inductors x vb1 a pk1 pk2 b rf_out vdd vss
xl_in x vb1 inductor l=1.2n
xl_d1 a vdd inductor l=1.2n
xl_pk pk1 pk2 inductor l=0.5n
xl_d2 b vdd inductor l=1.8n
xl_out rf_out vss inductor l=1.2n
.ends inductors
