* sia_pfd: gated phase-frequency detector with lock-window flag
.include junction.sp
.subckt sia_pfd ref fb sel en up upb dn dnb far vdd vss

* clock inputs, equal on both sides
Nrcan rcka ref vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}        $ 2 fins for matching on slow ring edges
Nrcap rcka ref vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}        $ 2 fins for matching on slow ring edges
Nrcn rck rcka vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}         $ twice the first stage, same on both sides
Nrcp rck rcka vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}         $ twice the first stage, same on both sides
Nfcan fcka fb vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}        $ 2 fins for matching on slow ring edges
Nfcap fcka fb vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}        $ 2 fins for matching on slow ring edges
Nfcn fck fcka vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}         $ twice the first stage, same on both sides
Nfcp fck fcka vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}         $ twice the first stage, same on both sides

* detector flops
* y is armed (precharged) while the clock is low. Outside the window a clock edge disarms it and
* sel keeps the output stage off, so a window opens armed with no gate delay. Inside the
* window the clock edge pulls q low, and cut disarms y, which releases q.
Nuypa uya rck vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}         $ arms y while the clock is low
Nuypb uy cut uya vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}          $ no arming while cut is high
Nuynk uy cut vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}          $ disarm after the set or the one-sided cut
Nuyna uy rck uyd vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}          $ disarm on a clock edge outside the window, two in series
Nuynb uyd selb uye vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}        $ disarm on a clock edge outside the window, three in series
Nuyne uye shdb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}        $ not before the hold delay after sel falls
Nuqp upq uy vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}           $ releases q once y is disarmed
Nuqs upq sel uqh vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}          $ holds q high between windows, series pair at twice the fins
Nuqh uqh shd vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}          $ from the hold delay after sel falls, so the clear ends the later pulse and sel never does
Nuqna upq rck uqa vss nmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}         $ clock device next to q, so arming never shares charge with it
Nuqnb uqa sel uqb vss nmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}         $ set only inside the window, four in series
Nuqnh uqa shset uqb vss nmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}         $ and for the hold delay after sel falls, so an early retire never slows the later set
Nuqnc uqb en uqc vss nmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}          $ set only while enabled, four in series
Nuqnd uqc uy vss vss nmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}          $ set only while armed, four in series

Ndypa dya fck vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}          $ same as the up flop
Ndypb dy cut dya vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}          $ same as the up flop
Ndynk dy cut vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}          $ same as the up flop
Ndyna dy fck dyd vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}           $ same as the up flop
Ndynb dyd selb dye vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}        $ same as the up flop
Ndyne dye shdb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}        $ same as the up flop
Ndqp dnq dy vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}           $ same as the up flop
Ndqs dnq sel dqh vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}          $ same as the up flop
Ndqh dqh shd vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}          $ same as the up flop
Ndqna dnq fck dqa vss nmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}          $ same as the up flop
Ndqnb dqa sel dqb vss nmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}         $ same as the up flop
Ndqnh dqa shset dqb vss nmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}         $ same as the up flop
Ndqnc dqb en dqc vss nmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}          $ same as the up flop
Ndqnd dqc dy vss vss nmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}          $ same as the up flop

* hold delay
* The counter retires sel about 25 to 45 ps after the later edge, before that edge's pulse has
* been cleared. The hold and the disarm outside the window follow sel through four slow
* inverters (52 ps at tt, 71 at ss, 41 at ff, chain alone), so the later pulse always ends by the
* clear, as in a window held open, and the detector's gain does not step at zero error. The set
* stacks stay enabled from a tap on the third inverter until just before the hold takes over,
* because with ring-like edges the later flop may still be setting when sel falls.
Nsd1n sd1 sel vss vss nmos_lvt l=80n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}        $ long channel for delay
Nsd1p sd1 sel vdd vdd pmos_lvt l=80n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}        $ long channel for delay
Nsd2n sd2 sd1 vss vss nmos_lvt l=80n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}        $ long channel for delay
Nsd2p sd2 sd1 vdd vdd pmos_lvt l=80n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}        $ long channel for delay
Nsd3n shdb sd2 vss vss nmos_lvt l=80n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}       $ long channel for delay
Nsd3p shdb sd2 vdd vdd pmos_lvt l=80n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}       $ long channel for delay
Nsd4n shd shdb vss vss nmos_lvt l=80n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}       $ long channel for delay
Nsd4p shd shdb vdd vdd pmos_lvt l=80n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}       $ long channel for delay
Nssn shset shdb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}       $ fast tap for the set stacks, falls just ahead of shd
Nssp shset shdb vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}       $ fast tap for the set stacks, falls just ahead of shd

* clear once both flops are set or once one side has run too long
Nselbn selb sel vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}       $ light load on sel
Nselbp selb sel vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}       $ light load on sel
Nbothna both upq vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}      $ minimum
Nbothnb both dnq vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}      $ minimum
Nbothpa bothp upq vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}     $ series pair, twice the pull-down
Nbothpb both dnq bothp vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}    $ series pair, twice the pull-down
Nrstna rstn both vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}      $ 4 fins, also stops the window discharge early
Nrstnb rstn late vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}      $ one-sided cut
Nrstpa rstp late vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}      $ release only, series pair
Nrstpb rstn both rstp vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}     $ release only, series pair

* one-sided cut
* tm is precharged while sel and its delayed copy are low and discharged while either flop is
* set. It is not recharged inside the window, so once late rises the flops stay reset until the
* hold takes over and a second edge after the cut is ignored instead of pumping back.
Ntmp tm sel tmh vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}             $ precharge between windows, one fin keeps the load on tm as it was
Ntmh tmh shd vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ not before the hold delay, so no edge sets a flop again after a cut while the set stacks are still enabled
Ntmn tm anyp tmr vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}          $ switch, the resistor sets the current
Rtm tmr vss {20k*res_scale}                                                                                          $ cut delay with the inverter gate, tracks the resistor spread
Nlatep late tm vdd vdd pmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}      $ cut inverter, its gate is the timing capacitance
Nlaten late tm vss vss nmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}      $ cut inverter, its gate is the timing capacitance

* cut
* The outputs are cut from the reset net rather than by the flops, so the overlap is set here.
Ncutn cut rstn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}          $ weak on purpose, keeps the overlap above 20 ps at ff
Ncutp cut rstn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}          $ weak on purpose, keeps the overlap above 20 ps at ff

* outputs
* upb and dn switch first and up and dnb one stage later, so each pump branch reaches vctrl
* before its dump switch opens. Both pulse widths run from a flop edge to cut, so the extra
* stage on the up side cancels.
Nupxna upx upq vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}          $ same gate as dn
Nupxnb upx cut vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}          $ same gate as dn
Nupxpa upxp cut vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}         $ series pair, same gate as dn
Nupxpb upx upq upxp vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}         $ series pair, same gate as dn
Nupbn upb upx vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}           $ drives the up vctrl switch and up
Nupbp upb upx vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}           $ drives the up vctrl switch and up
Nupn up upb vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}             $ drives the up dump switch
Nupp up upb vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}             $ drives the up dump switch
Ndnna dn dnq vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ release edge only
Ndnnb dn cut vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ release edge only
Ndnpa dnp cut vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}           $ series pair, drives the dn vctrl switch and dnb
Ndnpb dn dnq dnp vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}            $ series pair, drives the dn vctrl switch and dnb
Ndnbn dnb dn vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}            $ drives the dn dump switch
Ndnbp dnb dn vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}            $ drives the dn dump switch

* lock window
* The first flop to set starts discharging lead through a one-fin stack into the 21-fin gate
* of the far latch. The discharge stops when rstn falls and lead is recharged only after both
* flops are clear, so lead never rises while both is still high.
Nanyna anyp upq anyn vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}        $ minimum
Nanynb anyn dnq vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}         $ minimum
Nanypa anyp upq vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}       $ 2 fins, the window starts on this edge
Nanypb anyp dnq vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}       $ 2 fins, the window starts on this edge
Nleadpre lead anyp vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}      $ recharge, 2 ns to do it
Nleada lead anyp leadm vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}      $ window current, one fin
Nleadb leadm rstn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}       $ window current, stops once both are set

* far latch: set while lead is low, cleared when both sets with lead still high
Nfarna far farb farm vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}        $ hold
Nfarnb far both farm vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}        $ 2 fins flip a far latch before lead falls
Nfarnc farm lead vss vss nmos_lvt l=20n nfin=21 asej={jarea(21)} adej={jarea(21)} psej={jperim(21)} pdej={jperim(21)}       $ window capacitance on lead, 21 fins centre the window over corners
Nfarpa far lead vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}         $ 4 fins lift the latch threshold off the slow tail of the discharge
Nfarpb farp farb vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}        $ hold
Nfarpc far both farp vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}        $ hold
Nfarbn farb far vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}         $ fast feedback narrows the hysteresis
Nfarbp farb far vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}         $ fast feedback narrows the hysteresis

* wire loads
Cw1 rcka 0 {cwire}
Cw2 rck 0 {cwire}
Cw3 fcka 0 {cwire}
Cw4 fck 0 {cwire}
Cw5 uya 0 {cwire}
Cw6 uy 0 {cwire}
Cw7 cut 0 {cwire}
Cw8 uyd 0 {cwire}
Cw9 selb 0 {cwire}
Cw10 upq 0 {cwire}
Cw11 uqa 0 {cwire}
Cw12 uqb 0 {cwire}
Cw13 uqc 0 {cwire}
Cw14 dya 0 {cwire}
Cw15 dy 0 {cwire}
Cw16 dyd 0 {cwire}
Cw17 dnq 0 {cwire}
Cw18 dqa 0 {cwire}
Cw19 dqb 0 {cwire}
Cw20 dqc 0 {cwire}
Cw21 both 0 {cwire}
Cw22 bothp 0 {cwire}
Cw23 rstn 0 {cwire}
Cw24 late 0 {cwire}
Cw25 rstp 0 {cwire}
Cw26 tm 0 {cwire}
Cw27 anyp 0 {cwire}
Cw28 tmr 0 {cwire}
Cw29 upx 0 {cwire}
Cw30 upxp 0 {cwire}
Cw31 dnp 0 {cwire}
Cw32 anyn 0 {cwire}
Cw33 lead 0 {cwire}
Cw34 leadm 0 {cwire}
Cw35 farb 0 {cwire}
Cw36 farm 0 {cwire}
Cw37 farp 0 {cwire}
Cw38 uye 0 {cwire}
Cw39 dye 0 {cwire}
Cw40 uqh 0 {cwire}
Cw41 dqh 0 {cwire}
Cw42 sd1 0 {cwire}
Cw43 sd2 0 {cwire}
Cw44 shdb 0 {cwire}
Cw45 shd 0 {cwire}
Cw46 tmh 0 {cwire}
Cw47 shset 0 {cwire}
.ends sia_pfd
