* Bench aid: behavioural vi, never a cell of the IP
* bias passes vctrl on and sinks a pump share
.subckt sia_vi vctrl en vbp vbn icp vdd vss
Bvbn vbn 0 V = v(vctrl)*lvl(v(en), v(vdd))
Bvbp vbp 0 V = v(vdd) - v(vctrl)*lvl(v(en), v(vdd))
Bicp icp 0 I = 10u*lvl(v(en), v(vdd))
.ends sia_vi
