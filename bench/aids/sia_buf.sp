* Bench aid: behavioural buf, never a cell of the IP
* buffer as a smooth follower
.subckt sia_buf in out vdd vss
Bdrive 0 out I = 1m*(v(vdd)*lvl(v(in), v(vdd)) - v(out))
.ends sia_buf
