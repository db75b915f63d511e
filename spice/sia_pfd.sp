* sia_pfd: gated phase-frequency detector with lock-window flag
.include junction.sp
.subckt sia_pfd ref fb sel en up upb dn dnb far vdd vss

* detector flops
* D is en, so the flops never set while the loop is disabled
Xfup vss vdd ref en rstn vdd upq DFFASRHQNx1_ASAP7_75t_L    $ ref edge sets up
Xfdn vss vdd fb en rstn vdd dnq DFFASRHQNx1_ASAP7_75t_L     $ fb edge sets dn, same cell for equal load

* reset while sel is low or once both flops are set
Nselbn selb sel vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}         $ light load on sel
Nselbp selb sel vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}         $ light load on sel
Nbothna both upq vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}        $ minimum
Nbothnb both dnq vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}        $ minimum
Nbothpa bothp upq vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}       $ series pair, twice the pull-down
Nbothpb both dnq bothp vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}      $ series pair, twice the pull-down
Nrstna rstn selb vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}        $ 3 fins for the two RESETN pins
Nrstnb rstn both vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}        $ 4 fins, also stops the window discharge early
Nrstpa rstp selb vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}        $ release only, timing uncritical
Nrstpb rstn both rstp vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}       $ release only, timing uncritical

* cut
* The outputs are cut from the reset net rather than by the flops, whose reset-to-QN path is
* too slow for the overlap.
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
Nanypa anyp upq vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}         $ minimum
Nanypb anyp dnq vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}         $ minimum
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
Cw1 upq 0 {cwire}
Cw2 dnq 0 {cwire}
Cw3 selb 0 {cwire}
Cw4 both 0 {cwire}
Cw5 bothp 0 {cwire}
Cw6 rstn 0 {cwire}
Cw7 rstp 0 {cwire}
Cw8 cut 0 {cwire}
Cw9 upx 0 {cwire}
Cw10 upxp 0 {cwire}
Cw11 dnp 0 {cwire}
Cw12 anyp 0 {cwire}
Cw13 anyn 0 {cwire}
Cw14 lead 0 {cwire}
Cw15 leadm 0 {cwire}
Cw16 farm 0 {cwire}
Cw17 farp 0 {cwire}
Cw18 farb 0 {cwire}
.ends sia_pfd
