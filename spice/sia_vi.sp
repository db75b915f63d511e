* sia_vi: degenerated V-I converter and starving bias
.include junction.sp
.subckt sia_vi vctrl en vbp vbn icp vdd vss

* enable inverter
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* input and degeneration
Nen vbp en drain vss nmos_lvt l=20n nfin=40 asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)}      $ enable switch in the drain, so its R_on stays out of the degeneration; wide for Nin's headroom
Nin drain vctrl src vss nmos_lvt l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}   $ wide, so it runs near threshold and gives a usable current at 0.3 vdd
Rdeg src vss {600*res_scale}                     $ about 40 mV drop at mid-rail, gm*R near 1

* mirrors, every one at the stage head and foot length
Npdiode vbp vbp vdd vdd pmos_lvt l=40n nfin=40 asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)}   $ referred to vdd, so the head current rejects supply; wide, so vbp stays high enough for Nin at 0.7 vdd
Npmirror vbn vbp vdd vdd pmos_lvt l=40n nfin=40 asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)}  $ 1:1 copy into the NMOS diode
Nndiode vbn vbn vss vss nmos_lvt l=40n nfin=40 asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)}   $ 1:1 with each stage foot

* pump share
Nicp icp vbn vss vss nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}           $ a tenth of the V-I current; k_rel*I_icp at the 4 GHz lock about the first loop's at tt

* disable
Npoff vbp en vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}      $ parks vbp at vdd when en is low
Nnoff vbn enb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}     $ parks vbn at vss when en is low

Cw1 enb 0 {cwire}
Cw2 drain 0 {cwire}
Cw3 src 0 {cwire}
.ends sia_vi
