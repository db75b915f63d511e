* Bench aid: gated phase detector as smooth latches, never a cell of the IP
* Each latch is a 1 fF node set by a rising-edge pulse (input against its 10 ps RC copy)
* while sel and en are high, and cleared 30 ps after both are set or whenever sel is low.
* far is not modelled and stays low.
.subckt sia_pfd ref fb sel en up upb dn dnb far vdd vss
Rref ref refd 10k
Cref refd 0 1f
Rfb fb fbd 10k
Cfb fbd 0 1f
Bup 0 up I = 2m*(lvl(v(ref), v(vdd))*(1 - lvl(v(refd), v(vdd)))*lvl(v(sel), v(vdd))*lvl(v(en), v(vdd))*(v(vdd) - v(up))
+ - (lvl(v(both), v(vdd)) + 1 - lvl(v(sel), v(vdd)))*v(up))
Bdn 0 dn I = 2m*(lvl(v(fb), v(vdd))*(1 - lvl(v(fbd), v(vdd)))*lvl(v(sel), v(vdd))*lvl(v(en), v(vdd))*(v(vdd) - v(dn))
+ - (lvl(v(both), v(vdd)) + 1 - lvl(v(sel), v(vdd)))*v(dn))
Cup up 0 1f
Cdn dn 0 1f
Band bothsrc 0 V = v(vdd)*lvl(v(up), v(vdd))*lvl(v(dn), v(vdd))
Rboth bothsrc both 30k
Cboth both 0 1f
Bupb upb 0 V = v(vdd) - v(up)
Bdnb dnb 0 V = v(vdd) - v(dn)
Rfar far 0 1k
.ends sia_pfd
