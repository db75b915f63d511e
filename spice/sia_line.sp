* sia_line: injection mux, four starved stages and their banks
.subckt sia_line ref sel selb out s1 s2 s3 fb vbp vbn b0 b1 b2 b3 b4 b5 vdd vss
Xmux ref fb sel selb out vdd vss sia_mux
Xstage1 out s1 vbp vbn vdd vss sia_stage
Xstage2 s1 s2 vbp vbn vdd vss sia_stage
Xstage3 s2 s3 vbp vbn vdd vss sia_stage
Xstage4 s3 fb vbp vbn vdd vss sia_stage
Xbank1 s1 b0 b1 b2 b3 b4 b5 vss sia_bank
Xbank2 s2 b0 b1 b2 b3 b4 b5 vss sia_bank
Xbank3 s3 b0 b1 b2 b3 b4 b5 vss sia_bank
Xbank4 fb b0 b1 b2 b3 b4 b5 vss sia_bank

C1 out 0 {cwire}
C2 s1 0 {cwire}
C3 s2 0 {cwire}
C4 s3 0 {cwire}
C5 fb 0 {cwire}
C6 vbp 0 {cwire}
C7 vbn 0 {cwire}
.ends sia_line
