* sia_div2: TSPC toggle flip-flop, divides by two
.include junction.sp
.subckt sia_div2 in out outb vdd vss

* clock input
* Two inverters square up the clock before the TSPC stages. The ring's edges at the slowest
* band (160 ps at ss) let the first stage run transparent and divide by one.
Nc1n cka in vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}   $ light load on the ring node
Nc1p cka in vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}   $ light load on the ring node
Nc2n ck cka vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}   $ drives the four clock gates
Nc2p ck cka vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}   $ drives the four clock gates

* stage 1, follows not q while ck is low
Np1 x q vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}       $ two in series, so 2 fins each
Np2 n1 ck x vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}       $ two in series, so 2 fins each
Nn1 n1 q vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}      $ single device, 1 fin matches the pmos pair

* stage 2, precharged while ck is low
Np3 n2 ck vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}     $ precharge within half a 7 GHz cycle
Nn2 n2 n1 y vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}       $ two in series, so 2 fins each
Nn3 y ck vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}      $ two in series, so 2 fins each

* stage 3, evaluates on the rising edge
Np4 q n2 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}      $ single pull-up, 2 fins for the q load
Nn4 q ck z vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}        $ two in series, so 2 fins each
Nn5 z n2 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}      $ two in series, so 2 fins each

* outputs
Nn6 out q vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}     $ drives the next divider's clock input
Np6 out q vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}     $ drives the next divider's clock input
Nn7 outb out vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ light load, outb only feeds logic
Np7 outb out vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ light load, outb only feeds logic

* wire loads
Cw1 cka 0 {cwire}
Cw2 ck 0 {cwire}
Cw3 x 0 {cwire}
Cw4 q 0 {cwire}
Cw5 n1 0 {cwire}
Cw6 n2 0 {cwire}
Cw7 y 0 {cwire}
Cw8 z 0 {cwire}
.ends sia_div2
