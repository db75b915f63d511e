* sia_buf: tapered inverter chain driving the clock output
.include junction.sp
.subckt sia_buf in out vdd vss
Nn1 a in vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}              $ three fins for mismatch, the ring node's load from the detector went down
Np1 a in vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}              $ three fins for mismatch, the ring node's load from the detector went down
Nn2 b a vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}               $ taper of two keeps node a fast, so stage 2 adds little mismatch
Np2 b a vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}               $ equal to the nmos, ASAP7 pmos and nmos are near equal strength
Nn3 c b vss vss nmos_lvt l=20n nfin=9 asej={jarea(9)} adej={jarea(9)} psej={jperim(9)} pdej={jperim(9)}               $ taper of about two
Np3 c b vdd vdd pmos_lvt l=20n nfin=9 asej={jarea(9)} adej={jarea(9)} psej={jperim(9)} pdej={jperim(9)}               $ equal to the nmos
Nn4 out c vss vss nmos_lvt l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}            $ 20 fF load with edges near 13 ps
Np4 out c vdd vdd pmos_lvt l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}            $ equal to the nmos, centres rise against fall at tt
Cw1 a 0 {cwire}
Cw2 b 0 {cwire}
Cw3 c 0 {cwire}
.ends sia_buf
