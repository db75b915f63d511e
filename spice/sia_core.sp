* sia_core: the analog core, every block wired as in the loop
.subckt sia_core ref park inject cp_en preset bias_en r0 r1 b0 b1 b2 b3 b4 b5
+ clk_out cnt_clk clk far vctrl vdd vss

* controls retimed on the reference falling edge, as sia_ctr retimes park and inject
* The latches take the kit-driven reference, ahead of ref_shaped, to keep hold margin and to leave
* the reference stages' load matched to fb.
Xsync ref cp_en preset r0 r1 b0 b1 b2 b3 b4 b5 cp_en_sync preset_sync r0_sync r1_sync
+ b0_sync b1_sync b2_sync b3_sync b4_sync b5_sync vdd vss sia_sync

* ring, and the reference shaped as its edges for the mux, the counter and the detector
Xline ref_shaped sel selb out s1 s2 s3 fb vbp vbn b0_sync b1_sync b2_sync b3_sync b4_sync b5_sync
+ vdd vss sia_line
Xrefline ref ref_shaped vbp vbn b0_sync b1_sync b2_sync b3_sync b4_sync b5_sync vdd vss sia_refline
Xvi vctrl bias_en vbp vbn icp vdd vss sia_vi

* select and detector
Xctr out ref_shaped fb park inject r0_sync r1_sync sel selb pfd_en vdd vss sia_ctr
Xpfd ref_shaped fb sel pfd_en up upb dn dnb far vdd vss sia_pfd
Xcp up upb dn dnb cp_en_sync preset_sync icp vctrl vdd vss sia_cp

* clocks out
Xpresc s2 cnt_clk vdd vss sia_presc
Xdiv ref clk clkb vdd vss sia_div2    $ the logic clock stays on the kit-driven reference
Xbuf fb clk_out vdd vss sia_buf

* wire loads
Cw1 sel 0 {cwire}
Cw2 selb 0 {cwire}
Cw3 pfd_en 0 {cwire}
Cw4 up 0 {cwire}
Cw5 upb 0 {cwire}
Cw6 dn 0 {cwire}
Cw7 dnb 0 {cwire}
Cw8 icp 0 {cwire}
Cw9 vbp 0 {cwire}
Cw10 vbn 0 {cwire}
Cw11 clkb 0 {cwire}
Cw12 ref 0 {cwire}
Cw13 cp_en_sync 0 {cwire}
Cw14 preset_sync 0 {cwire}
Cw15 r0_sync 0 {cwire}
Cw16 r1_sync 0 {cwire}
Cw17 b0_sync 0 {cwire}
Cw18 b1_sync 0 {cwire}
Cw19 b2_sync 0 {cwire}
Cw20 b3_sync 0 {cwire}
Cw21 b4_sync 0 {cwire}
Cw22 b5_sync 0 {cwire}
.ends sia_core
