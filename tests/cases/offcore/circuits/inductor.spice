* series coil with a loss proportional to l
.subckt inductor p n l=100p c=3f
.param rs = {0.1 * l / 1n}
L1 p a {l}
R1 a n {rs}
C1 p n {c}
.ends inductor
