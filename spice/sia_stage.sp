* sia_stage: current-starved delay stage
.include junction.sp
.subckt sia_stage in out vbp vbn vdd vss

* starved supply, head and foot at the V-I diode length
Nhead ph vbp vdd vdd pmos_lvt l=40n nfin=40 asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)}    $ 40:13 with the vbp diode; no bypass, so the whole stage current follows the V-I
Nfoot nf vbn vss vss nmos_lvt l=40n nfin=40 asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)}    $ 40:13 with the vbn diode

* inverter
Npinv out in ph vdd pmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}    $ minimum length: at 40 nm the ss ring is near its unstarved limit at 4 GHz and the starving loses its grip
Nninv out in nf vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}    $ same as the PMOS, the kit's devices are balanced

Cw1 ph 0 {cwire}
Cw2 nf 0 {cwire}
.ends sia_stage
