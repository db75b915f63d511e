* sia_buf: two-stage inverter buffer driving the clock output
.include junction.sp
.subckt sia_buf in out vdd vss

* input stage
Nn1 a in vss vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}        $ eight fins for mismatch; each fin more costs fb about 0.4% of the ring's speed at ss
Np1 a in vdd vdd pmos_lvt l=20n nfin=9 asej={jarea(9)} adej={jarea(9)} psej={jperim(9)} pdej={jperim(9)}        $ one more than the nmos centres the skew between ss and ff

* output stage
Nn2 out a vss vss nmos_lvt l=20n nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)}   $ fanout of about 8, so node a is slow enough that this stage takes back part of the input stage's drift over corners
Np2 out a vdd vdd pmos_lvt l=20n nfin=76 asej={jarea(76)} adej={jarea(76)} psej={jperim(76)} pdej={jperim(76)}   $ pmos-heavy, the pull-up into 20 fF is the weaker edge at ss

Cw1 a 0 {cwire}
.ends sia_buf
