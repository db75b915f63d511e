* sia_ctr: TSPC select counter, modulus 6 to 8, with the sel launch and retire
.include junction.sp
.subckt sia_ctr clk ref fb park inject r0 r1 sel selb pfd_en vdd vss

* reference phases
Nrfnp ref_n ref vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ minimum, light load on the reference
Nrfnn ref_n ref vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ minimum, light load on the reference
Nrfdp ref_d ref_n vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ twelve latch gates, not timing critical
Nrfdn ref_d ref_n vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ twelve latch gates, not timing critical

* park and inject retimed on the reference falling edge
Npkmtn pk_m ref_d park vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ master pass, minimum
Npkmtp pk_m ref_n park vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ master pass, minimum
Npkmip pk_mn pk_m vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ drives the slave pass and the keeper
Npkmin pk_mn pk_m vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ drives the slave pass and the keeper
Npkmkp1 pkmka pk_mn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ master keeper, minimum
Npkmkp2 pk_m ref_d pkmka vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ master keeper, minimum
Npkmkn2 pk_m ref_n pkmkb vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ master keeper, minimum
Npkmkn1 pkmkb pk_mn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ master keeper, minimum
Npkstn hold_n ref_n pk_mn vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ slave pass, minimum
Npkstp hold_n ref_d pk_mn vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ slave pass, minimum
Npksip hold hold_n vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ seven gate loads
Npksin hold hold_n vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ seven gate loads
Npkskp1 pkska hold vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ slave keeper, minimum
Npkskp2 hold_n ref_n pkska vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ slave keeper, minimum
Npkskn2 hold_n ref_d pkskb vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ slave keeper, minimum
Npkskn1 pkskb hold vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ slave keeper, minimum
Nijmtn ij_m ref_d inject vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ master pass, minimum
Nijmtp ij_m ref_n inject vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ master pass, minimum
Nijmip ij_mn ij_m vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ drives the slave pass and the keeper
Nijmin ij_mn ij_m vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ drives the slave pass and the keeper
Nijmkp1 ijmka ij_mn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ master keeper, minimum
Nijmkp2 ij_m ref_d ijmka vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ master keeper, minimum
Nijmkn2 ij_m ref_n ijmkb vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ master keeper, minimum
Nijmkn1 ijmkb ij_mn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ master keeper, minimum
Nijstn injr_n ref_n ij_mn vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ slave pass, minimum
Nijstp injr_n ref_d ij_mn vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ slave pass, minimum
Nijsip injr injr_n vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ two gate loads
Nijsin injr injr_n vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ two gate loads
Nijskp1 ijska injr vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ slave keeper, minimum
Nijskp2 injr_n ref_n ijska vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ slave keeper, minimum
Nijskn2 injr_n ref_d ijskb vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ slave keeper, minimum
Nijskn1 ijskb injr vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ slave keeper, minimum
Nrunp1 run_a injr_n vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ two in series, so 2 fins each
Nrunp2 run hold run_a vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ two in series, so 2 fins each
Nrunn1 run injr_n vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ minimum, eight gate loads that settle in a ns
Nrunn2 run hold vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ minimum, eight gate loads that settle in a ns

* park held to the next reference rising edge
* The fallback timer stays off until then, since after the park release sel waits 1 ns
* for the first injected edge.
Nhrtn holdr ref_d hold vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ pass, open while ref is high, minimum
Nhrtp holdr ref_n hold vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ pass, open while ref is high, minimum
Nhrip holdr_n holdr vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ minimum, three gate loads
Nhrin holdr_n holdr vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ minimum, three gate loads
Nhrkp1 hrka holdr_n vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper, minimum
Nhrkp2 holdr ref_d hrka vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper, minimum
Nhrkn2 holdr ref_n hrkb vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper, minimum
Nhrkn1 hrkb holdr_n vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper, minimum

* detector enable, follows run while sel is low, cleared in park
Nentn en_x selb run vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ pass, open while sel is low, minimum on sel and selb
Nentp en_x sel run vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}   $ pass, open while sel is low, minimum on sel and selb
Nenip en_y en_x vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ minimum
Nenin en_y en_x vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ minimum
Nenkp1 enka en_y vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper NOR with park, minimum
Nenkp2 enkb hold enka vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper NOR with park, minimum
Nenkp3 en_x selb enkb vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper clock, minimum on selb
Nenkn3 en_x sel enkc vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper clock, minimum on sel
Nenkn1 enkc en_y vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper NOR with park, minimum
Nenkn2 enkc hold vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper NOR with park, minimum
Nenop pfd_en en_y vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ two detector flop pins and wire
Nenon pfd_en en_y vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ two detector flop pins and wire

* counter clock
Ncknp clk_n clk vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ twenty clock gates, two fins on the ring node
Ncknn clk_n clk vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ twenty clock gates, two fins on the ring node

* counter: TSPC flops q0 to q3 on the ring's falling edge, held at 0001 while run is low
* z0, z1 and z2 hold the complements of q0 to q2 and z3 holds q3.
* q0 next = not q3 and not (q2 unless N = 8) and not (q1 if N = 6)
Nf0p1 f0a q3_n vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}   $ stage 1, minimum, a full ring cycle to settle
Nf0p2 f0b z2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}     $ stage 1, minimum
Nf0p3 f0a r1 f0b vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}     $ stage 1, static ratio, minimum
Nf0p4 f0c z1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}     $ stage 1, minimum
Nf0p5 f0d r1 f0c vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}     $ stage 1, static ratio, minimum
Nf0p6 f0a r0 f0d vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}     $ stage 1, static ratio, minimum
Nf0p7 f0a run vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}    $ stage 1, clear, minimum
Nf0p8 x0 clk_n f0a vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}   $ stage 1 clock, shared by four branches
Nf0n1 x0 q3_n f0e vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}    $ stage 1, four groups in series, minimum
Nf0n2 f0e z2 f0f vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}     $ stage 1, minimum
Nf0n3 f0e r1 f0f vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}     $ stage 1, static ratio, minimum
Nf0n4 f0f z1 f0g vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}     $ stage 1, minimum
Nf0n5 f0f r1 f0g vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}     $ stage 1, static ratio, minimum
Nf0n6 f0f r0 f0g vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}     $ stage 1, static ratio, minimum
Nf0n7 f0g run vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}    $ stage 1, clear, minimum
Nf0p9 y0 clk_n vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}   $ stage 2 precharge, minimum
Nf0n8 y0 x0 f0h vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}      $ stage 2 evaluate, minimum
Nf0n9 f0h clk_n vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ stage 2 evaluate, minimum
Nf0p10 z0 y0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}     $ stage 3, minimum, one or two gate loads
Nf0n10 z0 clk_n f0i vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ stage 3, minimum, one or two gate loads
Nf0n11 f0i y0 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}    $ stage 3, minimum, one or two gate loads
Nf1p1 f1a q0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}     $ stage 1, minimum
Nf1p2 f1a run vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}    $ stage 1, clear, minimum
Nf1p3 x1 clk_n f1a vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}   $ stage 1 clock, minimum
Nf1n1 x1 q0 f1e vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}      $ stage 1, minimum
Nf1n2 f1e run vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}    $ stage 1, clear, minimum
Nf1p9 y1 clk_n vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}   $ stage 2 precharge, minimum
Nf1n8 y1 x1 f1h vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}      $ stage 2 evaluate, minimum
Nf1n9 f1h clk_n vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ stage 2 evaluate, minimum
Nf1p10 z1 y1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}     $ stage 3, minimum, one or two gate loads
Nf1n10 z1 clk_n f1i vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ stage 3, minimum, one or two gate loads
Nf1n11 f1i y1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}    $ stage 3, minimum, one or two gate loads
Nf2p1 f2a q1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}     $ stage 1, minimum
Nf2p2 f2a run vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}    $ stage 1, clear, minimum
Nf2p3 x2 clk_n f2a vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}   $ stage 1 clock, minimum
Nf2n1 x2 q1 f2e vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}      $ stage 1, minimum
Nf2n2 f2e run vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}    $ stage 1, clear, minimum
Nf2p9 y2 clk_n vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}   $ stage 2 precharge, minimum
Nf2n8 y2 x2 f2h vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}      $ stage 2 evaluate, minimum
Nf2n9 f2h clk_n vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ stage 2 evaluate, minimum
Nf2p10 z2 y2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}     $ stage 3, minimum, one or two gate loads
Nf2n10 z2 clk_n f2i vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ stage 3, minimum, one or two gate loads
Nf2n11 f2i y2 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}    $ stage 3, minimum, one or two gate loads
Nf3p1 f3a z2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}     $ stage 1, minimum
Nf3p2 f3a run vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}    $ stage 1, clear, minimum
Nf3p3 x3 clk_n f3a vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}   $ stage 1 clock, minimum
Nf3n1 x3 z2 f3e vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}      $ stage 1, minimum
Nf3n2 f3e run vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}    $ stage 1, clear, minimum
Nf3p9 y3 clk_n vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}   $ stage 2 precharge, minimum
Nf3n8 y3 x3 f3h vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}      $ stage 2 evaluate, minimum
Nf3n9 f3h clk_n vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ stage 2 evaluate, minimum
Nf3p10 z3 y3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}     $ stage 3, minimum, one or two gate loads
Nf3n10 z3 clk_n f3i vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ stage 3, minimum, one or two gate loads
Nf3n11 f3i y3 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}    $ stage 3, minimum, one or two gate loads
Niq0p q0 z0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}      $ minimum, one gate load
Niq0n q0 z0 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}      $ minimum, one gate load
Niq1p q1 z1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}      $ minimum, two gate loads
Niq1n q1 z1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}      $ minimum, two gate loads
Niq3p q3_n z3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}    $ minimum, two gate loads
Niq3n q3_n z3 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}    $ minimum, two gate loads

* arm: high for the state after 0011, the last before the launch
Nfap1 fab q1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}     $ stage 1, minimum
Nfap2 faa z2 fab vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}     $ stage 1, minimum
Nfap3 xa clk_n faa vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}   $ stage 1 clock, minimum
Nfan1 xa q1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}      $ stage 1, minimum
Nfan2 xa z2 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}      $ stage 1, minimum
Nfap9 ya clk_n vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}   $ stage 2 precharge, minimum
Nfan8 ya xa fah vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}      $ stage 2 evaluate, minimum
Nfan9 fah clk_n vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ stage 2 evaluate, minimum
Nfap10 arm ya vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}    $ stage 3, drives the 4-fin launch device
Nfan10 arm clk_n fai vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stage 3, drives the 4-fin launch device
Nfan11 fai ya vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}    $ stage 3, drives the 4-fin launch device

* launch and retire
* fb falling launches sel half a ring cycle before the replaced edge; arm changes only on
* out falling, while fb is high, so the launch stack never sees it move.
Nifbp fb_n fb vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}    $ fast rise for the launch, light load on fb
Nifbn fb_n fb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}    $ fast rise for the launch, light load on fb
Nbn1 both_n fb bna vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}   $ retire NAND, fb or ref comes last, so next to both_n
Nbn2 bna ref bnb vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}     $ retire NAND, three in series
Nbn3 bnb hold_n vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}  $ no retire in park
Nbp1 both_n fb vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}   $ restore only, minimum
Nbp2 both_n ref vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ restore only, minimum
Nbp3 both_n hold_n vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ restore only, minimum
* selb latch: low on launch or in park, high on retire or time-out, held through sel
* The time-out pull-up goes through the launch cut, so a ring that dies in the window
* holds sel until it restarts rather than fighting the launch stack.
Nsn1 selb fb_n sna vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}   $ launch, the late input next to selb
Nsn2 sna arm vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}     $ launch, two in series against 20 fins on selb
Nsn3 selb hold vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}   $ park
Nsn4 selb sel snb vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}    $ hold low, minimum
Nsn5 snb both_n snc vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ hold low, cut on retire, minimum
Nsn6 snc timeout_n vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ hold low, cut on time-out, minimum
Nsp1 spa hold vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}    $ hold high, minimum
Nsp2 spb sel spa vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}     $ hold high, minimum
Nsp3 selb fb_n spb vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}   $ hold high, cut on launch, minimum
Nsp4 selb arm spb vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}    $ hold high, cut on launch, minimum
Nsp5 selb both_n vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ retire, one device against 20 fins on selb
Nsp6 spb timeout_n vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ fallback retire, in series with the launch cut
Niselp sel selb vdd vdd pmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}  $ eight mux gate fins, detector pin, latches and wire
Niseln sel selb vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}  $ eight mux gate fins, detector pin, latches and wire

* fallback timer: c falls through the resistor while sel is high
Ntp1 c sel vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}       $ restore after sel falls, minimum
Ntp2 c holdr_n vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}   $ held high until the first injected edge, minimum
Ntp3 c hold_n vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}    $ held high from the park entry, minimum
Ntn1 c sel ta vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}        $ switch, minimum, small against the resistor
Ntn2 ta holdr_n tb vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}   $ switch, minimum
Ntn3 tb hold_n td vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}    $ switch, minimum
* The timer capacitance is an off device's overlap and junctions, with its gate at vss and
* both ends on c. A gate on c held a charge that moved with the threshold and gave 1.09 to
* 2.34 ns over the crossings of the corner ranges; this one moves with neither cap_scale nor
* the threshold, so the delay follows the resistor alone.
Rt td vss {1meg*res_scale}                                                                                       $ with Nct about 1.5 ns, so a ring stalled by a missing edge is injected back two windows later
Nct c vss c vss nmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}    $ timer capacitance, 32 fins for 1.3 to 1.9 ns over every corner and crossing
Nit1p timeout c vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ minimum, slow input
Nit1n timeout c vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}  $ minimum, slow input
Nit2p timeout_n timeout vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ minimum, three gate loads
Nit2n timeout_n timeout vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ minimum, three gate loads

* wire loads
Cw1 ref_n 0 {cwire}
Cw2 ref_d 0 {cwire}
Cw3 pk_m 0 {cwire}
Cw4 pk_mn 0 {cwire}
Cw5 pkmka 0 {cwire}
Cw6 pkmkb 0 {cwire}
Cw7 hold_n 0 {cwire}
Cw8 hold 0 {cwire}
Cw9 pkska 0 {cwire}
Cw10 pkskb 0 {cwire}
Cw11 ij_m 0 {cwire}
Cw12 ij_mn 0 {cwire}
Cw13 ijmka 0 {cwire}
Cw14 ijmkb 0 {cwire}
Cw15 injr_n 0 {cwire}
Cw16 injr 0 {cwire}
Cw17 ijska 0 {cwire}
Cw18 ijskb 0 {cwire}
Cw19 run_a 0 {cwire}
Cw20 run 0 {cwire}
Cw21 holdr 0 {cwire}
Cw22 holdr_n 0 {cwire}
Cw23 hrka 0 {cwire}
Cw24 hrkb 0 {cwire}
Cw25 en_x 0 {cwire}
Cw26 en_y 0 {cwire}
Cw27 enka 0 {cwire}
Cw28 enkb 0 {cwire}
Cw29 enkc 0 {cwire}
Cw30 clk_n 0 {cwire}
Cw31 f0a 0 {cwire}
Cw32 q3_n 0 {cwire}
Cw33 f0b 0 {cwire}
Cw34 z2 0 {cwire}
Cw35 f0c 0 {cwire}
Cw36 z1 0 {cwire}
Cw37 f0d 0 {cwire}
Cw38 x0 0 {cwire}
Cw39 f0e 0 {cwire}
Cw40 f0f 0 {cwire}
Cw41 f0g 0 {cwire}
Cw42 y0 0 {cwire}
Cw43 f0h 0 {cwire}
Cw44 z0 0 {cwire}
Cw45 f0i 0 {cwire}
Cw46 f1a 0 {cwire}
Cw47 q0 0 {cwire}
Cw48 x1 0 {cwire}
Cw49 f1e 0 {cwire}
Cw50 y1 0 {cwire}
Cw51 f1h 0 {cwire}
Cw52 f1i 0 {cwire}
Cw53 f2a 0 {cwire}
Cw54 q1 0 {cwire}
Cw55 x2 0 {cwire}
Cw56 f2e 0 {cwire}
Cw57 y2 0 {cwire}
Cw58 f2h 0 {cwire}
Cw59 f2i 0 {cwire}
Cw60 f3a 0 {cwire}
Cw61 x3 0 {cwire}
Cw62 f3e 0 {cwire}
Cw63 y3 0 {cwire}
Cw64 f3h 0 {cwire}
Cw65 z3 0 {cwire}
Cw66 f3i 0 {cwire}
Cw67 fab 0 {cwire}
Cw68 faa 0 {cwire}
Cw69 xa 0 {cwire}
Cw70 ya 0 {cwire}
Cw71 fah 0 {cwire}
Cw72 arm 0 {cwire}
Cw73 fai 0 {cwire}
Cw74 fb_n 0 {cwire}
Cw75 both_n 0 {cwire}
Cw76 bna 0 {cwire}
Cw77 bnb 0 {cwire}
Cw78 sna 0 {cwire}
Cw79 snb 0 {cwire}
Cw80 snc 0 {cwire}
Cw81 timeout_n 0 {cwire}
Cw82 spa 0 {cwire}
Cw83 spb 0 {cwire}
Cw84 c 0 {cwire}
Cw85 ta 0 {cwire}
Cw86 tb 0 {cwire}
Cw87 td 0 {cwire}
Cw88 timeout 0 {cwire}
.ends sia_ctr
