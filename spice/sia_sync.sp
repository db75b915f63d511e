* sia_sync: the core's controls retimed on the reference falling edge
.include junction.sp
.subckt sia_sync ref cp_en preset r0 r1 b0 b1 b2 b3 b4 b5
+ cp_en_sync preset_sync r0_sync r1_sync b0_sync b1_sync b2_sync b3_sync b4_sync b5_sync vdd vss

* reference phases
Nrfnp ref_n ref vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 24 latch gate fins
Nrfnn ref_n ref vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 24 latch gate fins
Nrfdp ref_d ref_n vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 20 latch gate fins
Nrfdn ref_d ref_n vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 20 latch gate fins

* latches, transparent while ref is low
* The logic moves its outputs while ref is high, so each new level passes on the falling edge, the
* edge on which sia_ctr takes park and inject. The hold side is the rising edge: the latches close
* two inverters after it, and the logic's outputs move a sia_div2 delay and the logic's own
* clock-to-output after it, 32 ps after the close at tt and 34 ps at ss in the loop deck.
* Every latch is static, so it holds with the reference stopped at either level.
Npresetin preset_m ref_n preset vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ pass, minimum
Npresetip preset_m ref_d preset vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ pass, minimum
Npresetmp preset_mn preset_m vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ minimum
Npresetmn preset_mn preset_m vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ minimum
Npresetop preset_sync preset_mn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ five pump gates
Npreseton preset_sync preset_mn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ five pump gates
Npresetkn preset_m ref_d preset_sync vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper pass, open while ref is high, minimum
Npresetkp preset_m ref_n preset_sync vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper pass, open while ref is high, minimum
Nr0in r0_m ref_n r0 vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ pass, minimum
Nr0ip r0_m ref_d r0 vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ pass, minimum
Nr0mp r0_mn r0_m vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ minimum
Nr0mn r0_mn r0_m vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ minimum
Nr0op r0_sync r0_mn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ two counter gates, static ratio
Nr0on r0_sync r0_mn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ two counter gates, static ratio
Nr0kn r0_m ref_d r0_sync vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper pass, open while ref is high, minimum
Nr0kp r0_m ref_n r0_sync vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper pass, open while ref is high, minimum
Nr1in r1_m ref_n r1 vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ pass, minimum
Nr1ip r1_m ref_d r1 vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ pass, minimum
Nr1mp r1_mn r1_m vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ minimum
Nr1mn r1_mn r1_m vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ minimum
Nr1op r1_sync r1_mn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ four counter gates, static ratio
Nr1on r1_sync r1_mn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ four counter gates, static ratio
Nr1kn r1_m ref_d r1_sync vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper pass, open while ref is high, minimum
Nr1kp r1_m ref_n r1_sync vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper pass, open while ref is high, minimum
Nb0in b0_m ref_n b0 vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ pass, minimum
Nb0ip b0_m ref_d b0 vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ pass, minimum
Nb0mp b0_mn b0_m vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ minimum
Nb0mn b0_mn b0_m vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ minimum
Nb0op b0_sync b0_mn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 12 bank switch fins
Nb0on b0_sync b0_mn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 12 bank switch fins
Nb0kn b0_m ref_d b0_sync vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper pass, open while ref is high, minimum
Nb0kp b0_m ref_n b0_sync vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper pass, open while ref is high, minimum
Nb1in b1_m ref_n b1 vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ pass, minimum
Nb1ip b1_m ref_d b1 vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ pass, minimum
Nb1mp b1_mn b1_m vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ minimum
Nb1mn b1_mn b1_m vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ minimum
Nb1op b1_sync b1_mn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 18 bank switch fins
Nb1on b1_sync b1_mn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ 18 bank switch fins
Nb1kn b1_m ref_d b1_sync vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper pass, open while ref is high, minimum
Nb1kp b1_m ref_n b1_sync vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper pass, open while ref is high, minimum
Nb2in b2_m ref_n b2 vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ pass, minimum
Nb2ip b2_m ref_d b2 vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ pass, minimum
Nb2mp b2_mn b2_m vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ minimum
Nb2mn b2_mn b2_m vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ minimum
Nb2op b2_sync b2_mn vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 36 bank switch fins
Nb2on b2_sync b2_mn vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 36 bank switch fins
Nb2kn b2_m ref_d b2_sync vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper pass, open while ref is high, minimum
Nb2kp b2_m ref_n b2_sync vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper pass, open while ref is high, minimum
Nb3in b3_m ref_n b3 vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ pass, minimum
Nb3ip b3_m ref_d b3 vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ pass, minimum
Nb3mp b3_mn b3_m vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ minimum
Nb3mn b3_mn b3_m vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ minimum
Nb3op b3_sync b3_mn vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 72 bank switch fins
Nb3on b3_sync b3_mn vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 72 bank switch fins
Nb3kn b3_m ref_d b3_sync vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper pass, open while ref is high, minimum
Nb3kp b3_m ref_n b3_sync vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper pass, open while ref is high, minimum
Nb4in b4_m ref_n b4 vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ pass, minimum
Nb4ip b4_m ref_d b4 vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ pass, minimum
Nb4mp b4_mn b4_m vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ drives the 8-fin output
Nb4mn b4_mn b4_m vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ drives the 8-fin output
Nb4op b4_sync b4_mn vdd vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ 144 bank switch fins
Nb4on b4_sync b4_mn vss vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ 144 bank switch fins
Nb4kn b4_m ref_d b4_sync vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper pass, open while ref is high, minimum
Nb4kp b4_m ref_n b4_sync vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper pass, open while ref is high, minimum
Nb5in b5_m ref_n b5 vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ pass, minimum
Nb5ip b5_m ref_d b5 vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ pass, minimum
Nb5mp b5_mn b5_m vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ drives the 16-fin output
Nb5mn b5_mn b5_m vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ drives the 16-fin output
Nb5op b5_sync b5_mn vdd vdd pmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ 288 bank switch fins
Nb5on b5_sync b5_mn vss vss nmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ 288 bank switch fins
Nb5kn b5_m ref_d b5_sync vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper pass, open while ref is high, minimum
Nb5kp b5_m ref_n b5_sync vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper pass, open while ref is high, minimum

* cp_en: a low passes at once, a high waits for the falling edge
* The watchdog clears cp_en without clk, so the NAND also takes the logic's cp_en directly. The
* clear then reaches the pump at once with the reference stopped at either level, and the keeper
* stores it.
Ncein cp_en_m ref_n cp_en vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ pass, minimum
Nceip cp_en_m ref_d cp_en vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ pass, minimum
Ncenp1 cp_en_n cp_en_m vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ NAND, minimum
Ncenp2 cp_en_n cp_en vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ NAND, the direct clear, minimum
Ncenn1 cp_en_n cp_en_m cena vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ NAND, the latch comes last, so next to the output
Ncenn2 cena cp_en vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ NAND, minimum
Nceop cp_en_sync cp_en_n vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ five pump gates, a quick clear
Nceon cp_en_sync cp_en_n vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ five pump gates, a quick clear
Ncekn cp_en_m ref_d cp_en_sync vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper pass, open while ref is high, minimum
Ncekp cp_en_m ref_n cp_en_sync vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper pass, open while ref is high, minimum

* wire loads
Cw1 ref_n 0 {cwire}
Cw2 ref_d 0 {cwire}
Cw3 preset_m 0 {cwire}
Cw4 preset_mn 0 {cwire}
Cw5 r0_m 0 {cwire}
Cw6 r0_mn 0 {cwire}
Cw7 r1_m 0 {cwire}
Cw8 r1_mn 0 {cwire}
Cw9 b0_m 0 {cwire}
Cw10 b0_mn 0 {cwire}
Cw11 b1_m 0 {cwire}
Cw12 b1_mn 0 {cwire}
Cw13 b2_m 0 {cwire}
Cw14 b2_mn 0 {cwire}
Cw15 b3_m 0 {cwire}
Cw16 b3_mn 0 {cwire}
Cw17 b4_m 0 {cwire}
Cw18 b4_mn 0 {cwire}
Cw19 b5_m 0 {cwire}
Cw20 b5_mn 0 {cwire}
Cw21 cp_en_m 0 {cwire}
Cw22 cp_en_n 0 {cwire}
Cw23 cena 0 {cwire}
.ends sia_sync
