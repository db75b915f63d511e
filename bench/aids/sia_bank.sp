* Bench aid: behavioural bank, never a cell of the IP
* bank bits as switched capacitors
.subckt sia_bank node b0 b1 b2 b3 b4 b5 vss
Bs0 node x0 I = (v(node) - v(x0))*100u*lvl(v(b0), 0.7)
Bs1 node x1 I = (v(node) - v(x1))*100u*lvl(v(b1), 0.7)
Bs2 node x2 I = (v(node) - v(x2))*100u*lvl(v(b2), 0.7)
Bs3 node x3 I = (v(node) - v(x3))*100u*lvl(v(b3), 0.7)
Bs4 node x4 I = (v(node) - v(x4))*100u*lvl(v(b4), 0.7)
Bs5 node x5 I = (v(node) - v(x5))*100u*lvl(v(b5), 0.7)
C0 x0 0 0.05f
C1 x1 0 0.1f
C2 x2 0 0.2f
C3 x3 0 0.4f
C4 x4 0 0.8f
C5 x5 0 1.6f
R0 x0 0 1g
R1 x1 0 1g
R2 x2 0 1g
R3 x3 0 1g
R4 x4 0 1g
R5 x5 0 1g
.ends sia_bank
