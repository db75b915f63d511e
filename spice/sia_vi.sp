* sia_vi: V-I converter and starving bias
.include junction.sp
.subckt sia_vi vctrl en vbp vbn icp vdd vss

* enable inverter
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* amplifier bias
Nbsrc nb enb vdd vdd pmos_lvt l=80n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}       $ each tail carries this current; enough to settle x within 2 ns of power-up
Nbdn nb nb vss vss nmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbcn pb nb vss vss nmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbdp pb pb vdd vdd pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* amplifier, NMOS pair: works at the top of the window
Nn1 a1 x tn vss nmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nn2 a2 vctrl tn vss nmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nnt tn nb vss vss nmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npa1 a1 a1 vdd vdd pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npa2 a2 a2 vdd vdd pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npo1 vg a1 vdd vdd pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npo2 m2 a2 vdd vdd pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nm2 m2 m2 vss vss nmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nmo2 vg m2 vss vss nmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* amplifier, PMOS pair: works at the bottom of the window
Npp1 c1 x tp vdd pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npp2 c2 vctrl tp vdd pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nppt tp pb vdd vdd pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nc1 c1 c1 vss vss nmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nc2 c2 c2 vss vss nmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
No1 vg c1 vss vss nmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nmo m3 c2 vss vss nmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npm3 m3 m3 vdd vdd pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npmo3 vg m3 vdd vdd pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Cc vg vdd {50f*cap_scale}                           $ dominant pole; to vdd, so M1's current rejects supply

* linear part: x is held at vctrl
Nm1 x vg vdd vdd pmos_lvt l=80n nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)}     $ weak inversion, so it stays saturated with 0.2 V across it at the top of the window
R1 x vss {20k*res_scale}                            $ 17.5 uA at mid-rail; sets dI/dv

* stage current: linear part plus the fixed part
Nmc vbn vg vdd vdd pmos_lvt l=80n nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)}    $ copy of M1
Nm0 vbn enb vdd vdd pmos_lvt l=40n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}       $ fixed part, fully on: 22 uA at tt, 0.6x at ss and 1.6x at ff
Nndiode vbn vbn vss vss nmos_lvt l=40n nfin=13 asej={jarea(13)} adej={jarea(13)} psej={jperim(13)} pdej={jperim(13)}   $ 13:40 with each stage foot
Nnh vbp vbn vss vss nmos_lvt l=40n nfin=13 asej={jarea(13)} adej={jarea(13)} psej={jperim(13)} pdej={jperim(13)}
Npdiode vbp vbp vdd vdd pmos_lvt l=40n nfin=13 asej={jarea(13)} adej={jarea(13)} psej={jperim(13)} pdej={jperim(13)}  $ 13:40 with each stage head

* pump share: linear part alone
Nmp dl vg vdd vdd pmos_lvt l=80n nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)}    $ copy of M1
Ndl dl dl vss vss nmos_lvt l=40n nfin=21 asej={jarea(21)} adej={jarea(21)} psej={jperim(21)} pdej={jperim(21)}
Nicp icp dl vss vss nmos_lvt l=40n nfin=9 asej={jarea(9)} adej={jarea(9)} psej={jperim(9)} pdej={jperim(9)}        $ 9:21 of the linear part; the loop gain knob

* disable
Nvgoff vg en vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npoff vbp en vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nnoff vbn enb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndloff dl enb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

Cw1 enb 0 {cwire}
Cw2 nb 0 {cwire}
Cw3 pb 0 {cwire}
Cw4 a1 0 {cwire}
Cw5 a2 0 {cwire}
Cw6 m2 0 {cwire}
Cw7 tn 0 {cwire}
Cw8 c1 0 {cwire}
Cw9 c2 0 {cwire}
Cw10 m3 0 {cwire}
Cw11 tp 0 {cwire}
Cw12 vg 0 {cwire}
Cw13 x 0 {cwire}
Cw14 dl 0 {cwire}
.ends sia_vi
