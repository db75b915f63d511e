* sia_presc: divide-by-16 prescaler, four sia_div2 in series
.subckt sia_presc in out vdd vss
X1 in d1 d1b vdd vss sia_div2
X2 d1 d2 d2b vdd vss sia_div2
X3 d2 d3 d3b vdd vss sia_div2
X4 d3 out d4b vdd vss sia_div2

* wire loads
Cw1 d1 0 {cwire}
Cw2 d1b 0 {cwire}
Cw3 d2 0 {cwire}
Cw4 d2b 0 {cwire}
Cw5 d3 0 {cwire}
Cw6 d3b 0 {cwire}
Cw7 d4b 0 {cwire}
.ends sia_presc
