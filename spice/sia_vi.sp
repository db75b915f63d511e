* sia_vi: degenerated V-I converter and starving bias
.include junction.sp
.subckt sia_vi vctrl en vbp vbn icp vdd vss
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}     $ enable inverter, minimum
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}     $ enable inverter, minimum

* input and degeneration
Nen vbp en drain vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}       $ enable switch in the drain, so its R_on stays out of the degeneration
Nin drain vctrl src vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}    $ wide, so it runs near threshold and gives a usable current at 0.3 vdd
Rdeg src vss {1.5k*res_scale}                   $ about 40 mV drop at mid-rail, gm*R near 1

* mirrors
Npdiode vbp vbp vdd vdd pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}   $ referred to vdd, so the head current rejects supply
Npmirror vbn vbp vdd vdd pmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}  $ 1:1 copy into the NMOS diode
Nndiode vbn vbn vss vss nmos_lvt l=40n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}   $ 2x length to match the stage foot better
Nicp icp vbn vss vss nmos_lvt l=40n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}      $ half the V-I current, about a quarter of one stage's starving current

* disable
Npoff vbp en vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}      $ parks vbp at vdd when en is low
Nnoff vbn enb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}     $ parks vbn at vss when en is low

Cw1 enb 0 {cwire}
Cw2 drain 0 {cwire}
Cw3 src 0 {cwire}
.ends sia_vi
