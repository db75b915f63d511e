* sia_core: the analog core, every block wired as in the loop
.subckt sia_core ref park inject cp_en preset bias_en r0 r1 b0 b1 b2 b3 b4 b5
+ clk_out cnt_clk clk far vctrl vdd vss

* ring, and the reference shaped as its edges for the mux, the counter and the detector
Xline ref_shaped sel selb out s1 s2 s3 fb vbp vbn b0 b1 b2 b3 b4 b5 vdd vss sia_line
Xrefline ref ref_shaped vbp vbn b0 b1 b2 b3 b4 b5 vdd vss sia_refline
Xvi vctrl bias_en vbp vbn icp vdd vss sia_vi

* select and detector
Xctr out ref_shaped fb park inject r0 r1 sel selb pfd_en vdd vss sia_ctr
Xpfd ref_shaped fb sel pfd_en up upb dn dnb far vdd vss sia_pfd
Xcp up upb dn dnb cp_en preset icp vctrl vdd vss sia_cp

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
.ends sia_core
