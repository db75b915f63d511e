* Bench aid: behavioural stage, never a cell of the IP
* stage as a controlled conductance into its node
.subckt sia_stage in out vbp vbn vdd vss
Bdrive 0 out I = {80u}*(1 + 2.5*(v(vbn) - 0.35))*(v(vdd)*(1 - lvl(v(in), v(vdd))) - v(out))
Cnode out 0 3f
.ends sia_stage
