* sia_buf: two-stage inverter buffer driving the clock output
.include junction.sp
.subckt sia_buf in out vdd vss

* input stage
Nn1 a in vss vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}        $ eight fins for mismatch; each fin more costs fb about 0.4% of the ring's speed at ss
Np1 a in vdd vdd pmos_lvt l=20n nfin=9 asej={jarea(9)} adej={jarea(9)} psej={jperim(9)} pdej={jperim(9)}        $ one more than the nmos centres the skew between ss and ff

* output stage
Nn2 out a vss vss nmos_lvt l=20n nfin=48 asej={jarea(48)} adej={jarea(48)} psej={jperim(48)} pdej={jperim(48)}   $ fanout of about 6, so node a is slow enough that this stage takes back part of the input stage's drift over corners
Np2 out a vdd vdd pmos_lvt l=20n nfin=56 asej={jarea(56)} adej={jarea(56)} psej={jperim(56)} pdej={jperim(56)}   $ pmos-heavy, the pull-up into 20 fF is the weaker edge at ss

Cw1 a 0 {cwire}
.ends sia_buf
