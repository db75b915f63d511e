* sia_pfd: gated phase-frequency detector with lock-window flag
.subckt sia_pfd ref fb sel en up upb dn dnb far vdd vss

* arm: sel and en
Xarmn vss vdd sel en armb NAND2xp5_ASAP7_75t_L              $ smallest kit NAND, light load on sel
Xarm vss vdd armb arm INVx1_ASAP7_75t_L                     $ drives the two D pins

* detector flops, QN is the complement output
Xfup vss vdd ref arm rstn vdd upq DFFASRHQNx1_ASAP7_75t_L    $ ref edge sets up
Xfdn vss vdd fb arm rstn vdd dnq DFFASRHQNx1_ASAP7_75t_L     $ fb edge sets dn, same cell as up for equal load

* both set: cut the outputs after a short overlap, then reset the flops
Xboth vss vdd upq dnq both NOR2x1_ASAP7_75t_L               $ high once up and dn are both set
Xcut1 vss vdd both cut1 INVx1_ASAP7_75t_L                   $ overlap delay
Xcut2 vss vdd cut1 cut2 INVx1_ASAP7_75t_L                   $ overlap delay
Xcut3 vss vdd cut2 cutb INVx1_ASAP7_75t_L                   $ overlap delay, sets the 20 to 40 ps reset pulse
Xrst vss vdd both armb rstn NOR2x1_ASAP7_75t_L              $ x1 drives both reset pins

* outputs
* upb and dn come first and up and dnb one stage later, so each vctrl switch turns on before its
* dump switch turns off. The short gap at the end of each pulse is the same on both sides.
Xus vss vdd upq upset INVx1_ASAP7_75t_L                     $ up flop set, true polarity
Xds vss vdd dnq dnset INVx1_ASAP7_75t_L                     $ dn flop set, true polarity
Xupb vss vdd upset cutb upb NAND2x1_ASAP7_75t_L             $ x1 drives the up vctrl switch
Xup vss vdd upb up INVx2_ASAP7_75t_L                        $ drives the up dump switch
Xdnc vss vdd dnset cutb dnc NAND2x1_ASAP7_75t_L             $ matched to the upb gate
Xdn vss vdd dnc dn INVx2_ASAP7_75t_L                        $ drives the dn vctrl switch
Xdnb vss vdd dn dnb INVx2_ASAP7_75t_L                       $ drives the dn dump switch

* lock window: each side samples the other's flop delayed by the window
* The flop states are used rather than up and dn, whose short pulses are too narrow to clock a flop.
Xwu1 vss vdd upset wu1 INVxp67_ASAP7_75t_L                  $ window delay, the flop's setup adds the rest
Xwu2 vss vdd wu1 upw INVxp67_ASAP7_75t_L                    $ window delay, up side
Xwd1 vss vdd dnset wd1 INVxp67_ASAP7_75t_L                  $ window delay, dn side
Xwd2 vss vdd wd1 dnw INVxp67_ASAP7_75t_L                    $ window delay, dn side

* the window flops start each window at far, so a missing edge counts as far
Xlate vss vdd dnset upw vdd setn latenear DFFASRHQNx1_ASAP7_75t_L    $ low if up was already high for the window when dn rose
Xearly vss vdd upset dnw vdd setn earlynear DFFASRHQNx1_ASAP7_75t_L  $ low if dn was already high for the window when up rose
Xfarn vss vdd latenear earlynear farnow NAND2xp5_ASAP7_75t_L      $ smallest kit NAND
Xnear vss vdd farnow near INVx1_ASAP7_75t_L                 $ near in true polarity for the hold flop

* far is captured well after sel falls, because the decision comes about 110 ps after the later edge
Xsd1 vss vdd sel sd1 INVxp33_ASAP7_75t_L                    $ capture delay, weakest kit inverter
Xsd2 vss vdd sd1 sd2 INVxp33_ASAP7_75t_L                    $ capture delay
Xsd3 vss vdd sd2 sd3 INVxp33_ASAP7_75t_L                    $ capture delay
Xsd4 vss vdd sd3 sd4 INVxp33_ASAP7_75t_L                    $ capture delay
Xsd5 vss vdd sd4 sd5 INVxp33_ASAP7_75t_L                    $ capture delay
Xsd6 vss vdd sd5 sd6 INVxp33_ASAP7_75t_L                    $ capture delay
Xsd7 vss vdd sd6 sd7 INVxp33_ASAP7_75t_L                    $ capture delay
Xsd8 vss vdd sd7 sd8 INVxp33_ASAP7_75t_L                    $ capture delay
Xsd9 vss vdd sd8 capture INVxp33_ASAP7_75t_L                $ capture delay, rises when sel falls
Xhold vss vdd capture near far DFFHQNx1_ASAP7_75t_L         $ QN of near is far, no reset needed

* the window flops are set after the capture and released as soon as sel rises
Xsd10 vss vdd capture sd10 INVxp33_ASAP7_75t_L              $ hold margin for the capture
Xsd11 vss vdd sd10 seldone INVxp33_ASAP7_75t_L              $ hold margin for the capture
Xset vss vdd armb seldone setn NAND2xp5_ASAP7_75t_L         $ low only once armb and the delayed sel are both high

* wire loads
Cw1 armb 0 {cwire}
Cw2 arm 0 {cwire}
Cw3 upq 0 {cwire}
Cw4 dnq 0 {cwire}
Cw5 both 0 {cwire}
Cw6 cut1 0 {cwire}
Cw7 cut2 0 {cwire}
Cw8 cutb 0 {cwire}
Cw9 dnc 0 {cwire}
Cw10 rstn 0 {cwire}
Cw11 upset 0 {cwire}
Cw12 dnset 0 {cwire}
Cw13 wu1 0 {cwire}
Cw14 upw 0 {cwire}
Cw15 wd1 0 {cwire}
Cw16 dnw 0 {cwire}
Cw17 latenear 0 {cwire}
Cw18 earlynear 0 {cwire}
Cw19 farnow 0 {cwire}
Cw20 near 0 {cwire}
Cw21 sd1 0 {cwire}
Cw22 sd2 0 {cwire}
Cw23 sd3 0 {cwire}
Cw24 sd4 0 {cwire}
Cw25 sd5 0 {cwire}
Cw26 sd6 0 {cwire}
Cw27 sd7 0 {cwire}
Cw28 sd8 0 {cwire}
Cw29 capture 0 {cwire}
Cw30 sd10 0 {cwire}
Cw31 seldone 0 {cwire}
Cw32 setn 0 {cwire}
.ends sia_pfd
