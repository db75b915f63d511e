* sia_stage: lightly starved delay stage
.include junction.sp
.subckt sia_stage in out vbp vbn vdd vss
Nhead ph vbp vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}    $ starved head, carries the V-I share of the current
Npass ph vss vdd vdd pmos_lvt l=40n nfin=7 asej={jarea(7)} adej={jarea(7)} psej={jperim(7)} pdej={jperim(7)}    $ always on, sets the fine range near 10% at ss
Npinv out in ph vdd pmos_lvt l=40n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}     $ 2x minimum length for flicker noise, code 0 above 4.3 GHz at ss
Nninv out in nf vss nmos_lvt l=40n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}     $ same as the PMOS, the kit's devices are balanced
Nfoot nf vbn vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}    $ matches the head
Nnass nf vdd vss vss nmos_lvt l=40n nfin=7 asej={jarea(7)} adej={jarea(7)} psej={jperim(7)} pdej={jperim(7)}    $ matches the head bypass

Cw1 ph 0 {cwire}
Cw2 nf 0 {cwire}
.ends sia_stage
