* Bench aid: behavioural cp, never a cell of the IP
* pump into Cf, preset to mid-rail
.subckt sia_cp up upb dn dnb en preset icp vctrl vdd vss
Rload vdd icp 10k
Bpump 0 vctrl I = 20u*(lvl(v(up), v(vdd)) - lvl(v(dn), v(vdd)))*lvl(v(en), v(vdd))
Bpreset vctrl 0 I = 1m*(v(vctrl) - v(vdd)/2)*lvl(v(preset), v(vdd))
Cf vctrl 0 500f
.ends sia_cp
