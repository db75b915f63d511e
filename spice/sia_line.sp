* sia_line: injection mux, four starved stages and their banks
.include junction.sp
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

* sia_refline: the reference through two ring stages, so it reaches the mux, the detector and
* the counter with the same edges as fb
.subckt sia_refline ref_in ref vbp vbn b0 b1 b2 b3 b4 b5 vdd vss

* two stages and banks as the ring's third and fourth, on the ring's bias and band
Xstage1 ref_in ref_n vbp vbn vdd vss sia_stage
Xstage2 ref_n ref vbp vbn vdd vss sia_stage
Xbank1 ref_n b0 b1 b2 b3 b4 b5 vss sia_bank
Xbank2 ref b0 b1 b2 b3 b4 b5 vss sia_bank

* load that fb carries beyond ref
* A copy of the output buffer, both stages, so the first stage's input sees the same swing on
* node a. The counter takes fb on one pmos fin more than ref.
Nloadn1 load ref vss vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nloadp1 load ref vdd vdd pmos_lvt l=20n nfin=9 asej={jarea(9)} adej={jarea(9)} psej={jperim(9)} pdej={jperim(9)}
Nloadn2 load_out load vss vss nmos_lvt l=20n nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)}
Nloadp2 load_out load vdd vdd pmos_lvt l=20n nfin=76 asej={jarea(76)} adej={jarea(76)} psej={jperim(76)} pdej={jperim(76)}
Nloadc vdd ref vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

C1 ref_n 0 {cwire}
C2 ref 0 {cwire}
C3 load 0 {cwire}
C4 load_out 0 {cwire}
.ends sia_refline
