* sia_ctr: select counter, modulus 6 to 8, with injection launch and retire
.include junction.sp
.subckt sia_ctr clk ref park inject r0 r1 sel selb pfd_en vdd vss

* ring clock
Nckbp ckb clk vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}           $ eleven gate loads, two fins on the ring node
Nckbn ckb clk vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}           $ eleven gate loads, two fins on the ring node
Nckp ck ckb vdd vdd pmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}             $ twelve gate loads, four of them in the launch path
Nckn ck ckb vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}             $ twelve gate loads, four of them in the launch path

* mode latches: one pass device, an inverter and a keeper through a resistor
* The keeper must go through a resistor because a long channel is hardly weaker than a short one
* in this kit, so a transistor keeper would win against the pass device.
* park, sampled on the reference rising edge
Npap pa ref park vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ pass, open while ref is low
Npaip pab pa vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ drives one pass device
Npain pab pa vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ drives one pass device
Npakp pak pab vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}           $ keeper, the resistor sets its strength
Npakn pak pab vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}           $ keeper, the resistor sets its strength
Rpak pak pa {100k*res_scale}                          $ weak enough for the pass device at every corner
Nhdn holdb ref pab vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ pass, open while ref is high
Nhdip hold holdb vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}          $ five gate loads, not timing critical
Nhdin hold holdb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}          $ five gate loads, not timing critical
Nhdkp hdk hold vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}          $ keeper, the resistor sets its strength
Nhdkn hdk hold vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}          $ keeper, the resistor sets its strength
Rhdk hdk holdb {100k*res_scale}                         $ weak enough for the pass device at every corner
* inject, retimed on the reference falling edge
Nian ia ref inject vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}          $ pass, open while ref is high
Niaip iab ia vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ drives one pass device
Niain iab ia vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ drives one pass device
Niakp iak iab vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}           $ keeper, the resistor sets its strength
Niakn iak iab vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}           $ keeper, the resistor sets its strength
Riak iak ia {100k*res_scale}                          $ weak enough for the pass device at every corner
Nibp ib ref iab vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}             $ pass, open while ref is low
Nibip injr ib vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}           $ three gate loads, not timing critical
Nibin injr ib vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}           $ three gate loads, not timing critical
Nibkp ibk injr vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}          $ keeper, the resistor sets its strength
Nibkn ibk injr vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}          $ keeper, the resistor sets its strength
Ribk ibk ib {100k*res_scale}                          $ weak enough for the pass device at every corner

* pump enable, changed only when sel falls, cleared in park
* In park the output NOR is held low, so the slave keeper writes the cleared state back into
* the slave and pfd_en stays low after the park release until the next sel fall.
Npmn pm sel injr vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ master pass, open while sel is high
Npmip pmb pm vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ drives one pass device
Npmin pmb pm vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ drives one pass device
Npmkp pmk pmb vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}           $ keeper, the resistor sets its strength
Npmkn pmk pmb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}           $ keeper, the resistor sets its strength
Rpmk pmk pm {100k*res_scale}                          $ weak enough for the pass device at every corner
Npsp ps sel pmb vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}             $ slave pass, open while sel is low
Npop1 pfa ps vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}            $ output, two in series
Npop2 pfd_en hold pfa vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}       $ output, two in series
Npon1 pfd_en ps vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}         $ output, detector enable pin
Npon2 pfd_en hold vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}       $ park clears the enable
Npskp psk pfd_en vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}        $ keeper, the resistor sets its strength
Npskn psk pfd_en vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}        $ keeper, the resistor sets its strength
Rpsk psk ps {100k*res_scale}                          $ weak enough for the pass device at every corner

* ring counter: four clocked-inverter flops, q0 to q3, shifting on the out rising edge
* Masters are open while ck is low, so m(k) = not q(k-1) then, and the feedback and the launch
* decode read the master nodes instead of extra inverters.
* q0 = not q3 and not (q2 unless N = 8) and not (q1 if N = 6), and low in park
Nm0n1 m0 ckb m0a vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ master clock
Nm0n2 m0a t3 m0b vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ feedback, settles in half a ring cycle
Nm0n3 m0b r1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ static ratio
Nm0n4 m0b m3 m0c vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ feedback, settles in half a ring cycle
Nm0n5 m0c r0 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ static ratio
Nm0n6 m0c m2 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ feedback, settles in half a ring cycle
Nm0p1 m0 ck m0d vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}             $ master clock
Nm0p2 m0d t3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ feedback, settles in half a ring cycle
Nm0p3 m0d r1 m0e vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ static ratio
Nm0p4 m0e m3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ feedback, settles in half a ring cycle
Nm0p5 m0e r0 m0f vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ static ratio
Nm0p6 m0f m2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ feedback, settles in half a ring cycle
Ns0p1 s0a m0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ slave, two gate loads
Ns0p2 q0 ckb s0a vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ slave clock
Ns0n2 q0 ck s0b vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}             $ slave clock
Ns0n1 s0b m0 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ slave, two gate loads
* flop 1
Nm1p1 m1a q0 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ master, one slave load
Nm1p2 m1 ck m1a vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}             $ master clock
Nm1n2 m1 ckb m1b vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ master clock
Nm1n1 m1b q0 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ master, one slave load
Ns1p1 s1a m1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ slave, two gate loads
Ns1p2 q1 ckb s1a vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ slave clock
Ns1n2 q1 ck s1b vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}             $ slave clock
Ns1n1 s1b m1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ slave, two gate loads
Nc1 q1 hold vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}             $ park clear, beats the slave for at most one ref cycle
* flop 2
Nm2p1 m2a q1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ master, three gate loads
Nm2p2 m2 ck m2a vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}             $ master clock
Nm2n2 m2 ckb m2b vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ master clock
Nm2n1 m2b q1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ master, three gate loads
Ns2p1 s2a m2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ slave, two gate loads
Ns2p2 q2 ckb s2a vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ slave clock
Ns2n2 q2 ck s2b vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}             $ slave clock
Ns2n1 s2b m2 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ slave, two gate loads
* flop 3
Nm3p1 m3a q2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ master, four gate loads
Nm3p2 m3 ck m3a vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}             $ master clock
Nm3n2 m3 ckb m3b vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ master clock
Nm3n1 m3b q2 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ master, four gate loads
Ns3p1 s3a m3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ slave, four gate loads
Ns3p2 q3 ckb s3a vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ slave clock
Ns3n2 q3 ck s3b vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}             $ slave clock
Ns3n1 s3b m3 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ slave, four gate loads
Nc3 q3 hold vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}             $ park clear, beats the slave for at most one ref cycle
* twist, held low in park
Nt3p1 t3a hold vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}          $ two gate loads
Nt3p2 t3 q3 t3a vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}             $ two gate loads
Nt3n1 t3 q3 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}             $ two gate loads
Nt3n2 t3 hold vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}           $ two gate loads

* sel stage, launched by the out rising edge half a ring cycle before the injection
* x = not (hold or inject and count 0001) while ck is low
Nxp1 xa hold vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ input stage, settles in half a cycle
Nxp2 xb injr xa vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}             $ input stage
Nxp3 xb m3 xa vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}               $ input stage
Nxp4 xb q3 xa vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}               $ input stage
Nxp5 x ck xb vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}                $ input stage clock
Nxn1 x hold vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}             $ input stage
Nxn2 x injr xc vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}              $ input stage, three in series
Nxn3 xc m3 xd vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}               $ input stage, three in series
Nxn4 xd q3 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}              $ input stage, three in series
Nyp1 ya ck vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}              $ precharge
Nyp2 y ret ya vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}               $ retire cuts the precharge
Nyn1 y x yb vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}                 $ fast evaluate keeps the selb dip small
Nyn2 yb ck vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}              $ fast evaluate keeps the selb dip small
Nyn3 y ret vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}              $ retire pulls y low, selb rises
Nzp selb y vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}              $ drives the mux selb gates and the sel inverter
Nzn1 selb ck za vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}             $ launch edge, two in series
Nzn2 za y vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}               $ launch edge, two in series
Nzn3 selb hold vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}          $ keeps selb low through park
Nselp sel selb vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}          $ mux sel gates, pump gate and wire
Nseln sel selb vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}          $ mux sel gates, pump gate and wire

* retire: sel high and out low discharge c, or the resistor alone after about 0.5 ns
Ncp1 c sel vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}              $ fast restore after sel falls
Ncp2 c holdb vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}            $ holds c high through park
Ncn1 c sel ca vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}               $ discharge, three in series
Ncn2 ca holdb cb vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}            $ discharge, three in series
Ncn3 cb ckb vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}             $ discharge, three in series
Rcf cb vss {330k*res_scale}                           $ with Cc about 0.5 ns to the inverter threshold
Cc c vss {2f*cap_scale}                               $ sets the retire delay with the discharge stack
Nretp ret c vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}             $ two gates in the sel stage
Nretn ret c vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}             $ two gates in the sel stage

* wire loads
Cw1 ckb 0 {cwire}
Cw2 ck 0 {cwire}
Cw3 pa 0 {cwire}
Cw4 pab 0 {cwire}
Cw5 pak 0 {cwire}
Cw6 holdb 0 {cwire}
Cw7 hold 0 {cwire}
Cw8 hdk 0 {cwire}
Cw9 ia 0 {cwire}
Cw10 iab 0 {cwire}
Cw11 iak 0 {cwire}
Cw12 ib 0 {cwire}
Cw13 injr 0 {cwire}
Cw14 ibk 0 {cwire}
Cw15 pm 0 {cwire}
Cw16 pmb 0 {cwire}
Cw17 pmk 0 {cwire}
Cw18 ps 0 {cwire}
Cw19 pfa 0 {cwire}
Cw20 psk 0 {cwire}
Cw21 m0 0 {cwire}
Cw22 m0a 0 {cwire}
Cw23 t3 0 {cwire}
Cw24 m0b 0 {cwire}
Cw25 m3 0 {cwire}
Cw26 m0c 0 {cwire}
Cw27 m2 0 {cwire}
Cw28 m0d 0 {cwire}
Cw29 m0e 0 {cwire}
Cw30 m0f 0 {cwire}
Cw31 s0a 0 {cwire}
Cw32 q0 0 {cwire}
Cw33 s0b 0 {cwire}
Cw34 m1a 0 {cwire}
Cw35 m1 0 {cwire}
Cw36 m1b 0 {cwire}
Cw37 s1a 0 {cwire}
Cw38 q1 0 {cwire}
Cw39 s1b 0 {cwire}
Cw40 m2a 0 {cwire}
Cw41 m2b 0 {cwire}
Cw42 s2a 0 {cwire}
Cw43 q2 0 {cwire}
Cw44 s2b 0 {cwire}
Cw45 m3a 0 {cwire}
Cw46 m3b 0 {cwire}
Cw47 s3a 0 {cwire}
Cw48 q3 0 {cwire}
Cw49 s3b 0 {cwire}
Cw50 t3a 0 {cwire}
Cw51 xa 0 {cwire}
Cw52 xb 0 {cwire}
Cw53 x 0 {cwire}
Cw54 xc 0 {cwire}
Cw55 xd 0 {cwire}
Cw56 ya 0 {cwire}
Cw57 y 0 {cwire}
Cw58 ret 0 {cwire}
Cw59 yb 0 {cwire}
Cw60 za 0 {cwire}
Cw61 c 0 {cwire}
Cw62 ca 0 {cwire}
Cw63 cb 0 {cwire}
.ends sia_ctr
