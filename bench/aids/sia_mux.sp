* Bench aid: behavioural mux, never a cell of the IP
* mux as one smooth NAND of two ORs
.subckt sia_mux ref fb sel selb out vdd vss
Bdrive 0 out I = {120u}*(v(vdd)*(1 - (1 - (1 - lvl(v(fb), v(vdd)))*(1 - lvl(v(sel), v(vdd))))
+ *(1 - (1 - lvl(v(ref), v(vdd)))*(1 - lvl(v(selb), v(vdd))))) - v(out))
Cnode out 0 3f
.ends sia_mux
