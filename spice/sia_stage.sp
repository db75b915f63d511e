* sia_stage: lightly starved delay stage
.include junction.sp
.subckt sia_stage in out vbp vbn vdd vss

* starved supply, head and foot at the V-I diode length
Nhead ph vbp vdd vdd pmos_lvt l=40n nfin=40 asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)}    $ 1:1 with the vbp diode, wide to stay saturated at the top of the window
Npass ph vss vdd vdd pmos_lvt l=40n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)}    $ always on; sets the fine range near 19%, above the search's reach at ss
Nfoot nf vbn vss vss nmos_lvt l=40n nfin=40 asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)}    $ 1:1 with the vbn diode
Nnass nf vdd vss vss nmos_lvt l=40n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)}    $ matches the head bypass

* inverter
Npinv out in ph vdd pmos_lvt l=40n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}    $ 2x minimum length for flicker noise; strong enough that the bank's switch-node load is small against its unit
Nninv out in nf vss nmos_lvt l=40n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}    $ same as the PMOS, the kit's devices are balanced

Cw1 ph 0 {cwire}
Cw2 nf 0 {cwire}
.ends sia_stage
