* sia_cp: current-steering charge pump, self-balanced down sink, loop filter
.include junction.sp
.subckt sia_cp up upb dn dnb en preset icp vctrl vdd vss

* filter capacitor
Cf vctrl vss {155f*cap_scale}                       $ with the V-I's pump share, sets G mid-way between its limits over corners

* bias: the V-I sinks I_icp out of this diode
Npd icp icp vdd vdd pmos_lvt l=40n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}           $ half the source: I_cp is about 2 I_icp; the V-I's icp share is the gain knob

* enable
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}          $ enable inverter
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}          $ enable inverter
Ngun gu en icp vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ passes the bias to the up source, no DC current
Ngup gu enb icp vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}           $ passes the bias to the up source, no DC current
Nguoff gu en vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}          $ holds the up source off
Ngdn gd en vbn vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ passes the sink bias to the down sink
Ngdp gd enb vbn vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}           $ passes the sink bias to the down sink
Ngdoff gd enb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}         $ holds the down sink off

* up source and its steering pair
Nupsrc su gu vdd vdd pmos_lvt l=40n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}          $ 2x length for output resistance; 12 fins keep it saturated at the top of the window
Nupon vctrl upb su vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}        $ 6 fins keep the source in saturation at the top of compliance
Nupoff dump up su vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}         $ equal to the vctrl switch, so su never moves

* down sink and its steering pair
Ndnsnk sd gd vss vss nmos_lvt l=40n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}          $ 2x length for output resistance
Ndnon vctrl dn sd vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}         $ 6 fins keep the sink in saturation at the bottom of compliance
Ndnoff dump dnb sd vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}        $ equal to the vctrl switch

* sink bias loop
* Between pulses both currents meet at dump, so dump integrates up less down. The amplifier below
* moves the sink gate until dump sits at vctrl, which makes the sink carry exactly what the source
* gives and leaves no source-to-sink mismatch for the detector's offset.
Cc vbn comp {100f*cap_scale}                        $ integrator of the sink bias loop
Rz comp vss {20k*res_scale}                         $ zero below the crossover; Cc with Rz settles a pulse's kick within about 2 ns
Cdn dump vss {100f*cap_scale}                       $ with Cdp sets the crossover, and holds dump within 2 mV over a 25 ps one-sided pulse
Cdp dump vdd {100f*cap_scale}                       $ half to vdd, so dump comes up at mid-rail with the supply and the tie to vctrl takes no charge from Cf

* start-up bias
* While preset is high or en is low, a diode-connected copy of the source and sink sets vbn, Rz
* is shorted so that Cc follows it, and dump is tied to vctrl. The loop then starts near its
* working point instead of slewing Cc from a rail for some 20 ns.
Nprn0 preb preset vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}      $ preb = en and not preset
Nprn1 preb enb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}        $ preb = en and not preset
Nprp0 prm preset vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}      $ preb = en and not preset
Nprp1 preb enb prm vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}        $ preb = en and not preset
Npbn pre preb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}         $ pre inverter
Npbp pre preb vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}         $ pre inverter
Nrsrc sr icp vdd vdd pmos_lvt l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}          $ twice the up source, so Cc charges within the two preset cycles of a cold start
Nrsnk sr vbn vss vss nmos_lvt l=40n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}          $ twice the down sink, vbn lands near its working value
Nrdn vbn pre sr vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}            $ closes the diode
Nrdp vbn preb sr vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}           $ closes the diode
Nrzs comp pre vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}          $ shorts Rz
Nddn dump pre vctrl vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}        $ ties dump to vctrl; 4 fins charge Cd within the preset
Nddp dump preb vctrl vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}       $ ties dump to vctrl; 4 fins charge Cd within the preset

* amplifier tail bias
Nbiasp nb icp vdd vdd pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}         $ a sixth of the pump current for the tail
Nbiasn nb nb vss vss nmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}          $ diode for the NMOS tails

* sink bias amplifier
* vbn rises when dump is above vctrl. NMOS and PMOS pairs work in parallel for rail-to-rail input.
* Its offset moves dump off vctrl and, through the source and sink output conductance, the
* pulse currents (about 0.1 ps of detector offset per mV), so pairs and loads have 16 fins.
Nran ran dump rtn vss nmos_lvt l=40n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}            $ NMOS pair works at the top of compliance; 16 fins for offset
Nrbn vbn vctrl rtn vss nmos_lvt l=40n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}        $ NMOS pair
Nrtn rtn nb vss vss nmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}           $ NMOS tail
Nrla ran ran vdd vdd pmos_lvt l=40n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}          $ mirror load, 16 fins for offset
Nrlb vbn ran vdd vdd pmos_lvt l=40n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}          $ mirror load, 16 fins for offset
Nrap rap dump rtp vdd pmos_lvt l=40n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}            $ PMOS pair works at the bottom of compliance; 16 fins for offset
Nrbp vbn vctrl rtp vdd pmos_lvt l=40n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}        $ PMOS pair
Nrtp rtp icp vdd vdd pmos_lvt l=40n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}          $ PMOS tail
Nrlc rap rap vss vss nmos_lvt l=40n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}          $ mirror load, 16 fins for offset
Nrld vbn rap vss vss nmos_lvt l=40n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}          $ mirror load, 16 fins for offset

* preset to mid-rail
Rpa vdd mid {50k*res_scale}                         $ 7 uA divider, settles Cf in a few ns
Rpb mid vss {50k*res_scale}                         $ equal to the upper half
Npsn presetb preset vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}   $ preset inverter
Npsp presetb preset vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}   $ preset inverter
Npswn vctrl preset mid vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}    $ preset switch, NMOS half
Npswp vctrl presetb mid vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}   $ preset switch, PMOS half

* wire loads
Cw1 enb 0 {cwire}
Cw2 gu 0 {cwire}
Cw3 gd 0 {cwire}
Cw4 vbn 0 {cwire}
Cw5 su 0 {cwire}
Cw6 sd 0 {cwire}
Cw7 dump 0 {cwire}
Cw8 nb 0 {cwire}
Cw9 ran 0 {cwire}
Cw10 rtn 0 {cwire}
Cw11 rap 0 {cwire}
Cw12 rtp 0 {cwire}
Cw13 mid 0 {cwire}
Cw14 presetb 0 {cwire}
Cw15 comp 0 {cwire}
Cw16 sr 0 {cwire}
Cw17 preb 0 {cwire}
Cw18 prm 0 {cwire}
Cw19 pre 0 {cwire}
.ends sia_cp
