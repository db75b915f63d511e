* sia_ctr: select counter, modulus 6 to 8, with injection launch and retire
.subckt sia_ctr clk ref park inject r0 r1 sel selb pfd_en vdd vss

* ring clock buffer
Nckap ckb clk vdd vdd pmos_lvt l=20n nfin=1        $ smallest, it loads the ring node
Nckan ckb clk vss vss nmos_lvt l=20n nfin=1        $ smallest, it loads the ring node
Nckp ck ckb vdd vdd pmos_lvt l=20n nfin=3          $ drives five flop clocks
Nckn ck ckb vss vss nmos_lvt l=20n nfin=3          $ drives five flop clocks

* reference buffer
Nrfap rfb ref vdd vdd pmos_lvt l=20n nfin=1        $ one gate load on the reference
Nrfan rfb ref vss vss nmos_lvt l=20n nfin=1        $ one gate load on the reference
Nrfbp rfd rfb vdd vdd pmos_lvt l=20n nfin=1        $ one flop clock
Nrfbn rfd rfb vss vss nmos_lvt l=20n nfin=1        $ one flop clock

* mode retiming on the reference falling edge
* Static flops, not TSPC, because ref can stop and the modes must then hold for microseconds.
Npkmp1 pkm1 park vdd vdd pmos_lvt l=20n nfin=1     $ master input
Npkmp2 pkm rfb pkm1 vdd pmos_lvt l=20n nfin=1      $ master input, open while the clock is low
Npkmn2 pkm rfd pkm2 vss nmos_lvt l=20n nfin=1      $ master input, open while the clock is low
Npkmn1 pkm2 park vss vss nmos_lvt l=20n nfin=1     $ master input
Npkmip pkmi pkm vdd vdd pmos_lvt l=20n nfin=1      $ master latch
Npkmin pkmi pkm vss vss nmos_lvt l=20n nfin=1      $ master latch
Npkmfp1 pkmf1 pkmi vdd vdd pmos_lvt l=20n nfin=1   $ master keeper
Npkmfp2 pkm rfd pkmf1 vdd pmos_lvt l=20n nfin=1    $ master keeper
Npkmfn2 pkm rfb pkmf2 vss nmos_lvt l=20n nfin=1    $ master keeper
Npkmfn1 pkmf2 pkmi vss vss nmos_lvt l=20n nfin=1   $ master keeper
Npksp1 pks1 pkmi vdd vdd pmos_lvt l=20n nfin=1     $ slave input
Npksp2 pks rfd pks1 vdd pmos_lvt l=20n nfin=1      $ slave input, open while the clock is high
Npksn2 pks rfb pks2 vss nmos_lvt l=20n nfin=1      $ slave input, open while the clock is high
Npksn1 pks2 pkmi vss vss nmos_lvt l=20n nfin=1     $ slave input
Npksip pksi pks vdd vdd pmos_lvt l=20n nfin=1      $ slave latch
Npksin pksi pks vss vss nmos_lvt l=20n nfin=1      $ slave latch
Npksfp1 pksf1 pksi vdd vdd pmos_lvt l=20n nfin=1   $ slave keeper
Npksfp2 pks rfb pksf1 vdd pmos_lvt l=20n nfin=1    $ slave keeper
Npksfn2 pks rfd pksf2 vss nmos_lvt l=20n nfin=1    $ slave keeper
Npksfn1 pksf2 pksi vss vss nmos_lvt l=20n nfin=1   $ slave keeper
Npkqp parkbr pksi vdd vdd pmos_lvt l=20n nfin=1    $ output, a few gate loads
Npkqn parkbr pksi vss vss nmos_lvt l=20n nfin=1    $ output, a few gate loads
Nijmp1 ijm1 inject vdd vdd pmos_lvt l=20n nfin=1   $ master input
Nijmp2 ijm rfb ijm1 vdd pmos_lvt l=20n nfin=1      $ master input, open while the clock is low
Nijmn2 ijm rfd ijm2 vss nmos_lvt l=20n nfin=1      $ master input, open while the clock is low
Nijmn1 ijm2 inject vss vss nmos_lvt l=20n nfin=1   $ master input
Nijmip ijmi ijm vdd vdd pmos_lvt l=20n nfin=1      $ master latch
Nijmin ijmi ijm vss vss nmos_lvt l=20n nfin=1      $ master latch
Nijmfp1 ijmf1 ijmi vdd vdd pmos_lvt l=20n nfin=1   $ master keeper
Nijmfp2 ijm rfd ijmf1 vdd pmos_lvt l=20n nfin=1    $ master keeper
Nijmfn2 ijm rfb ijmf2 vss nmos_lvt l=20n nfin=1    $ master keeper
Nijmfn1 ijmf2 ijmi vss vss nmos_lvt l=20n nfin=1   $ master keeper
Nijsp1 ijs1 ijmi vdd vdd pmos_lvt l=20n nfin=1     $ slave input
Nijsp2 ijs rfd ijs1 vdd pmos_lvt l=20n nfin=1      $ slave input, open while the clock is high
Nijsn2 ijs rfb ijs2 vss nmos_lvt l=20n nfin=1      $ slave input, open while the clock is high
Nijsn1 ijs2 ijmi vss vss nmos_lvt l=20n nfin=1     $ slave input
Nijsip ijsi ijs vdd vdd pmos_lvt l=20n nfin=1      $ slave latch
Nijsin ijsi ijs vss vss nmos_lvt l=20n nfin=1      $ slave latch
Nijsfp1 ijsf1 ijsi vdd vdd pmos_lvt l=20n nfin=1   $ slave keeper
Nijsfp2 ijs rfb ijsf1 vdd pmos_lvt l=20n nfin=1    $ slave keeper
Nijsfn2 ijs rfd ijsf2 vss nmos_lvt l=20n nfin=1    $ slave keeper
Nijsfn1 ijsf2 ijsi vss vss nmos_lvt l=20n nfin=1   $ slave keeper
Nijqp injbr ijsi vdd vdd pmos_lvt l=20n nfin=1     $ output, a few gate loads
Nijqn injbr ijsi vss vss nmos_lvt l=20n nfin=1     $ output, a few gate loads

* park hold, moved to the reference rising edge
* hold falls just after an injected reference edge, so sel leaves park through an ordinary retire.
Nhdmp1 hdm1 parkbr vdd vdd pmos_lvt l=20n nfin=1   $ master input
Nhdmp2 hdm rfd hdm1 vdd pmos_lvt l=20n nfin=1      $ master input, open while the clock is low
Nhdmn2 hdm rfb hdm2 vss nmos_lvt l=20n nfin=1      $ master input, open while the clock is low
Nhdmn1 hdm2 parkbr vss vss nmos_lvt l=20n nfin=1   $ master input
Nhdmip hdmi hdm vdd vdd pmos_lvt l=20n nfin=1      $ master latch
Nhdmin hdmi hdm vss vss nmos_lvt l=20n nfin=1      $ master latch
Nhdmfp1 hdmf1 hdmi vdd vdd pmos_lvt l=20n nfin=1   $ master keeper
Nhdmfp2 hdm rfb hdmf1 vdd pmos_lvt l=20n nfin=1    $ master keeper
Nhdmfn2 hdm rfd hdmf2 vss nmos_lvt l=20n nfin=1    $ master keeper
Nhdmfn1 hdmf2 hdmi vss vss nmos_lvt l=20n nfin=1   $ master keeper
Nhdsp1 hds1 hdmi vdd vdd pmos_lvt l=20n nfin=1     $ slave input
Nhdsp2 hds rfb hds1 vdd pmos_lvt l=20n nfin=1      $ slave input, open while the clock is high
Nhdsn2 hds rfd hds2 vss nmos_lvt l=20n nfin=1      $ slave input, open while the clock is high
Nhdsn1 hds2 hdmi vss vss nmos_lvt l=20n nfin=1     $ slave input
Nhdsip hdsi hds vdd vdd pmos_lvt l=20n nfin=1      $ slave latch
Nhdsin hdsi hds vss vss nmos_lvt l=20n nfin=1      $ slave latch
Nhdsfp1 hdsf1 hdsi vdd vdd pmos_lvt l=20n nfin=1   $ slave keeper
Nhdsfp2 hds rfd hdsf1 vdd pmos_lvt l=20n nfin=1    $ slave keeper
Nhdsfn2 hds rfb hdsf2 vss nmos_lvt l=20n nfin=1    $ slave keeper
Nhdsfn1 hdsf2 hdsi vss vss nmos_lvt l=20n nfin=1   $ slave keeper
Nhdqp hold hdsi vdd vdd pmos_lvt l=20n nfin=1      $ output, a few gate loads
Nhdqn hold hdsi vss vss nmos_lvt l=20n nfin=1      $ output, a few gate loads
Nhbp holdb hold vdd vdd pmos_lvt l=20n nfin=1      $ two gate loads
Nhbn holdb hold vss vss nmos_lvt l=20n nfin=1      $ two gate loads

* pump enable, changed only when sel falls, cleared in park
* Static flop, not TSPC, because sel may not fall for microseconds (park).
Npemp1 pem1 injbr vdd vdd pmos_lvt l=20n nfin=1    $ master input
Npemp2 pem rstb pem1 vdd pmos_lvt l=20n nfin=1     $ master input, open while the clock is low
Npemn2 pem rst pem2 vss nmos_lvt l=20n nfin=1      $ master input, open while the clock is low
Npemn1 pem2 injbr vss vss nmos_lvt l=20n nfin=1    $ master input
Npemip pemi pem vdd vdd pmos_lvt l=20n nfin=1      $ master latch
Npemin pemi pem vss vss nmos_lvt l=20n nfin=1      $ master latch
Npemfp1 pemf1 pemi vdd vdd pmos_lvt l=20n nfin=1   $ master keeper
Npemfp2 pem rst pemf1 vdd pmos_lvt l=20n nfin=1    $ master keeper
Npemfn2 pem rstb pemf2 vss nmos_lvt l=20n nfin=1   $ master keeper
Npemfn1 pemf2 pemi vss vss nmos_lvt l=20n nfin=1   $ master keeper
Npesp1 pes1 pemi vdd vdd pmos_lvt l=20n nfin=1     $ slave input
Npesp2 pes rst pes1 vdd pmos_lvt l=20n nfin=1      $ slave input, open while the clock is high
Npesn2 pes rstb pes2 vss nmos_lvt l=20n nfin=1     $ slave input, open while the clock is high
Npesn1 pes2 pemi vss vss nmos_lvt l=20n nfin=1     $ slave input
Npesip pesi pes vdd vdd pmos_lvt l=20n nfin=1      $ slave latch
Npesin pesi pes vss vss nmos_lvt l=20n nfin=1      $ slave latch
Npesfp1 pesf1 pesi vdd vdd pmos_lvt l=20n nfin=1   $ slave keeper
Npesfp2 pes rstb pesf1 vdd pmos_lvt l=20n nfin=1   $ slave keeper
Npesfn2 pes rst pesf2 vss nmos_lvt l=20n nfin=1    $ slave keeper
Npesfn1 pesf2 pesi vss vss nmos_lvt l=20n nfin=1   $ slave keeper
Npeqp1 peq pesi vdd vdd pmos_lvt l=20n nfin=2      $ output, two in series
Npeqp2 pfd_en hold peq vdd pmos_lvt l=20n nfin=2   $ park clears the enable
Npeqn1 pfd_en pesi vss vss nmos_lvt l=20n nfin=1   $ output, pump enable pin
Npeqn2 pfd_en hold vss vss nmos_lvt l=20n nfin=1   $ park clears the enable

* ratio decode
Nr0p r0b r0 vdd vdd pmos_lvt l=20n nfin=1          $ static control
Nr0n r0b r0 vss vss nmos_lvt l=20n nfin=1          $ static control
Nr1p r1b r1 vdd vdd pmos_lvt l=20n nfin=1          $ static control
Nr1n r1b r1 vss vss nmos_lvt l=20n nfin=1          $ static control
Ns5pa s5a r0 vdd vdd pmos_lvt l=20n nfin=1         $ static control
Ns5pb s5 r1 s5a vdd pmos_lvt l=20n nfin=1          $ static control
Ns5na s5 r0 vss vss nmos_lvt l=20n nfin=1          $ static control
Ns5nb s5 r1 vss vss nmos_lvt l=20n nfin=1          $ static control
Ns6pa s6a r0b vdd vdd pmos_lvt l=20n nfin=1        $ static control
Ns6pb s6 r1 s6a vdd pmos_lvt l=20n nfin=1          $ static control
Ns6na s6 r0b vss vss nmos_lvt l=20n nfin=1         $ static control
Ns6nb s6 r1 vss vss nmos_lvt l=20n nfin=1          $ static control
Ns7pa s7a r0 vdd vdd pmos_lvt l=20n nfin=1         $ static control
Ns7pb s7 r1b s7a vdd pmos_lvt l=20n nfin=1         $ static control
Ns7na s7 r0 vss vss nmos_lvt l=20n nfin=1          $ static control
Ns7nb s7 r1b vss vss nmos_lvt l=20n nfin=1         $ static control

* Johnson counter, four TSPC flops, cleared while sel is high
* Outputs alternate in polarity: o0 = q0, o1 = not q1, o2 = q2, o3 = not q3.
* flop 0, clears low
Nf0p1 f0x1 d0 vdd vdd pmos_lvt l=20n nfin=1        $ input stage, settles in half a cycle
Nf0p2 f0x ck f0x1 vdd pmos_lvt l=20n nfin=1        $ input stage, settles in half a cycle
Nf0n1 f0x d0 vss vss nmos_lvt l=20n nfin=1         $ input stage
Nf0r1 f0x rst vss vss nmos_lvt l=20n nfin=2        $ clear, overrides the two-pmos pull-up
Nf0p3 f0y ck vdd vdd pmos_lvt l=20n nfin=1         $ precharge
Nf0r2 f0y rstb vdd vdd pmos_lvt l=20n nfin=1       $ clear holds y high
Nf0n2 f0y f0x f0y1 vss nmos_lvt l=20n nfin=2       $ evaluate, two in series
Nf0n3 f0y1 ck vss vss nmos_lvt l=20n nfin=2        $ evaluate, two in series
Nf0p4 o0 f0y vdd vdd pmos_lvt l=20n nfin=1         $ output pull-up, three gate loads
Nf0n4 o0 ck f0z vss nmos_lvt l=20n nfin=2          $ output pull-down, two in series
Nf0n5 f0z f0y vss vss nmos_lvt l=20n nfin=2        $ output pull-down, two in series
Nf0r3 o0 rst vss vss nmos_lvt l=20n nfin=1         $ clear
* flop 1, clears high
Nf1p1 f1x1 o0 vdd vdd pmos_lvt l=20n nfin=1        $ input stage, settles in half a cycle
Nf1p2 f1x ck f1x1 vdd pmos_lvt l=20n nfin=1        $ input stage, settles in half a cycle
Nf1n1 f1x o0 f1x0 vss nmos_lvt l=20n nfin=2        $ input stage, two in series
Nf1r1 f1x0 rstb vss vss nmos_lvt l=20n nfin=2      $ clear cuts the pull-down
Nf1r2 f1x rstb vdd vdd pmos_lvt l=20n nfin=1       $ clear holds x high
Nf1p3 f1y1 ck vdd vdd pmos_lvt l=20n nfin=1        $ precharge
Nf1r3 f1y rst f1y1 vdd pmos_lvt l=20n nfin=1       $ clear cuts the precharge
Nf1n2 f1y f1x f1y2 vss nmos_lvt l=20n nfin=2       $ evaluate, two in series
Nf1n3 f1y2 ck vss vss nmos_lvt l=20n nfin=2        $ evaluate, two in series
Nf1r4 f1y rst vss vss nmos_lvt l=20n nfin=1        $ clear pulls y low
Nf1p4 o1 f1y vdd vdd pmos_lvt l=20n nfin=1         $ output pull-up, three gate loads
Nf1n4 o1 ck f1z vss nmos_lvt l=20n nfin=2          $ output pull-down, two in series
Nf1n5 f1z f1y vss vss nmos_lvt l=20n nfin=2        $ output pull-down, two in series
* flop 2, clears low
Nf2p1 f2x1 o1 vdd vdd pmos_lvt l=20n nfin=1        $ input stage, settles in half a cycle
Nf2p2 f2x ck f2x1 vdd pmos_lvt l=20n nfin=1        $ input stage, settles in half a cycle
Nf2n1 f2x o1 vss vss nmos_lvt l=20n nfin=1         $ input stage
Nf2r1 f2x rst vss vss nmos_lvt l=20n nfin=2        $ clear, overrides the two-pmos pull-up
Nf2p3 f2y ck vdd vdd pmos_lvt l=20n nfin=1         $ precharge
Nf2r2 f2y rstb vdd vdd pmos_lvt l=20n nfin=1       $ clear holds y high
Nf2n2 f2y f2x f2y1 vss nmos_lvt l=20n nfin=2       $ evaluate, two in series
Nf2n3 f2y1 ck vss vss nmos_lvt l=20n nfin=2        $ evaluate, two in series
Nf2p4 o2 f2y vdd vdd pmos_lvt l=20n nfin=1         $ output pull-up, three gate loads
Nf2n4 o2 ck f2z vss nmos_lvt l=20n nfin=2          $ output pull-down, two in series
Nf2n5 f2z f2y vss vss nmos_lvt l=20n nfin=2        $ output pull-down, two in series
Nf2r3 o2 rst vss vss nmos_lvt l=20n nfin=1         $ clear
* flop 3, clears high
Nf3p1 f3x1 o2 vdd vdd pmos_lvt l=20n nfin=1        $ input stage, settles in half a cycle
Nf3p2 f3x ck f3x1 vdd pmos_lvt l=20n nfin=1        $ input stage, settles in half a cycle
Nf3n1 f3x o2 f3x0 vss nmos_lvt l=20n nfin=2        $ input stage, two in series
Nf3r1 f3x0 rstb vss vss nmos_lvt l=20n nfin=2      $ clear cuts the pull-down
Nf3r2 f3x rstb vdd vdd pmos_lvt l=20n nfin=1       $ clear holds x high
Nf3p3 f3y1 ck vdd vdd pmos_lvt l=20n nfin=1        $ precharge
Nf3r3 f3y rst f3y1 vdd pmos_lvt l=20n nfin=1       $ clear cuts the precharge
Nf3n2 f3y f3x f3y2 vss nmos_lvt l=20n nfin=2       $ evaluate, two in series
Nf3n3 f3y2 ck vss vss nmos_lvt l=20n nfin=2        $ evaluate, two in series
Nf3r4 f3y rst vss vss nmos_lvt l=20n nfin=1        $ clear pulls y low
Nf3p4 o3 f3y vdd vdd pmos_lvt l=20n nfin=1         $ output pull-up, three gate loads
Nf3n4 o3 ck f3z vss nmos_lvt l=20n nfin=2          $ output pull-down, two in series
Nf3n5 f3z f3y vss vss nmos_lvt l=20n nfin=2        $ output pull-down, two in series
* twist
Nd0p d0 o3 vdd vdd pmos_lvt l=20n nfin=1           $ one flop input
Nd0n d0 o3 vss vss nmos_lvt l=20n nfin=1           $ one flop input

* count decode: k5, k6, k7 are high after 5, 6, 7 clocks
Nk5pa k5a o0 vdd vdd pmos_lvt l=20n nfin=1         $ one gate load
Nk5pb k5 o1 k5a vdd pmos_lvt l=20n nfin=1          $ one gate load
Nk5na k5 o0 vss vss nmos_lvt l=20n nfin=1          $ one gate load
Nk5nb k5 o1 vss vss nmos_lvt l=20n nfin=1          $ one gate load
Nk6pa k6b o1 vdd vdd pmos_lvt l=20n nfin=1         $ one gate load
Nk6pb k6b o2 vdd vdd pmos_lvt l=20n nfin=1         $ one gate load
Nk6na k6b o1 k6m vss nmos_lvt l=20n nfin=1         $ one gate load
Nk6nb k6m o2 vss vss nmos_lvt l=20n nfin=1         $ one gate load
Nk6ip k6 k6b vdd vdd pmos_lvt l=20n nfin=1         $ one gate load
Nk6in k6 k6b vss vss nmos_lvt l=20n nfin=1         $ one gate load
Nk7pa k7a o2 vdd vdd pmos_lvt l=20n nfin=1         $ one gate load
Nk7pb k7 o3 k7a vdd pmos_lvt l=20n nfin=1          $ one gate load
Nk7na k7 o2 vss vss nmos_lvt l=20n nfin=1          $ one gate load
Nk7nb k7 o3 vss vss nmos_lvt l=20n nfin=1          $ one gate load

* count match for the chosen ratio, low when matched
Nm5n1 mb k5 m5 vss nmos_lvt l=20n nfin=1           $ one path of three, settles within a cycle
Nm5n2 m5 s5 vss vss nmos_lvt l=20n nfin=1          $ one path of three
Nm6n1 mb k6 m6 vss nmos_lvt l=20n nfin=1           $ one path of three
Nm6n2 m6 s6 vss vss nmos_lvt l=20n nfin=1          $ one path of three
Nm7n1 mb k7 m7 vss nmos_lvt l=20n nfin=1           $ one path of three
Nm7n2 m7 s7 vss vss nmos_lvt l=20n nfin=1          $ one path of three
Nm5p1 mp1 k5 vdd vdd pmos_lvt l=20n nfin=1         $ three groups in series, settles within a cycle
Nm5p2 mp1 s5 vdd vdd pmos_lvt l=20n nfin=1         $ three groups in series
Nm6p1 mp2 k6 mp1 vdd pmos_lvt l=20n nfin=1         $ three groups in series
Nm6p2 mp2 s6 mp1 vdd pmos_lvt l=20n nfin=1         $ three groups in series
Nm7p1 mb k7 mp2 vdd pmos_lvt l=20n nfin=1          $ three groups in series
Nm7p2 mb s7 mp2 vdd pmos_lvt l=20n nfin=1          $ three groups in series

* sel flop input: match and inject, or hold
Ndsn1 dsel mb dsm vss nmos_lvt l=20n nfin=1        $ one flop input
Ndsn2 dsel injbr dsm vss nmos_lvt l=20n nfin=1     $ one flop input
Ndsn3 dsm holdb vss vss nmos_lvt l=20n nfin=1      $ one flop input
Ndsp1 dsp mb vdd vdd pmos_lvt l=20n nfin=1         $ one flop input
Ndsp2 dsel injbr dsp vdd pmos_lvt l=20n nfin=1     $ one flop input
Ndsp3 dsel holdb vdd vdd pmos_lvt l=20n nfin=1     $ one flop input

* sel flop: the launch edge is the ring's rising out, half a cycle before the injection
Nsp1 sx1 dsel vdd vdd pmos_lvt l=20n nfin=1        $ input stage, settles in half a cycle
Nsp2 sx ck sx1 vdd pmos_lvt l=20n nfin=1           $ input stage
Nsn1 sx dsel vss vss nmos_lvt l=20n nfin=1         $ input stage
Nsp3 sy1 ck vdd vdd pmos_lvt l=20n nfin=2          $ precharge
Nsp4 sy ret sy1 vdd pmos_lvt l=20n nfin=2          $ retire cuts the precharge
Nsn2 sy sx sy2 vss nmos_lvt l=20n nfin=3           $ fast evaluate keeps the selb dip small
Nsn3 sy2 ck vss vss nmos_lvt l=20n nfin=3          $ fast evaluate keeps the selb dip small
Nsn4 sy ret vss vss nmos_lvt l=20n nfin=2          $ retire pulls y low, selb rises
Nsp5 selb sy vdd vdd pmos_lvt l=20n nfin=4         $ drives the mux selb gates and two inverters
Nsn5 selb ck sz vss nmos_lvt l=20n nfin=4          $ launch edge, two in series
Nsn6 sz sy vss vss nmos_lvt l=20n nfin=4           $ launch edge, two in series
Nsn7 selb hold vss vss nmos_lvt l=20n nfin=1       $ keeps selb low through park

* sel and the clear lines
Nselp sel selb vdd vdd pmos_lvt l=20n nfin=4       $ mux sel gates, pump gate and wire
Nseln sel selb vss vss nmos_lvt l=20n nfin=3       $ mux sel gates, pump gate and wire
Nrstp rst selb vdd vdd pmos_lvt l=20n nfin=3       $ counter clear gates
Nrstn rst selb vss vss nmos_lvt l=20n nfin=2       $ counter clear gates
Nrsbp rstb rst vdd vdd pmos_lvt l=20n nfin=2       $ counter clear gates and the pump-enable clock
Nrsbn rstb rst vss vss nmos_lvt l=20n nfin=2       $ counter clear gates and the pump-enable clock

* retire: out fell while sel is high, then a fixed delay
Nabpa ab rst vdd vdd pmos_lvt l=20n nfin=1         $ one gate load
Nabpb ab ckb vdd vdd pmos_lvt l=20n nfin=1         $ one gate load
Nabna ab rst abm vss nmos_lvt l=20n nfin=2         $ two in series
Nabnb abm ckb vss vss nmos_lvt l=20n nfin=2        $ two in series
Nap a ab vdd vdd pmos_lvt l=20n nfin=1             $ two gate loads
Nan a ab vss vss nmos_lvt l=20n nfin=1             $ two gate loads
Nd1p ad1 a vdd vdd pmos_lvt l=40n nfin=1           $ delay, long channel
Nd1n ad1 a vss vss nmos_lvt l=40n nfin=1           $ delay, long channel
Nd2p ad ad1 vdd vdd pmos_lvt l=40n nfin=1          $ delay, long channel
Nd2n ad ad1 vss vss nmos_lvt l=40n nfin=1          $ delay, long channel

* fallback: retire anyway 0.5 ns after sel rose without a reference edge
Nfep1 fenb rst vdd vdd pmos_lvt l=20n nfin=1       $ one gate load
Nfep2 fenb holdb vdd vdd pmos_lvt l=20n nfin=1     $ one gate load
Nfen1 fenb rst fenm vss nmos_lvt l=20n nfin=1      $ one gate load
Nfen2 fenm holdb vss vss nmos_lvt l=20n nfin=1     $ one gate load
Nfcp fr fenb vdd vdd pmos_lvt l=20n nfin=1         $ charges through the resistor
Rfc fr fc {60k*res_scale}                          $ with Cfc about 0.5 ns to the inverter threshold
Cfc fc vss {12f*cap_scale}                         $ with Rfc about 0.5 ns to the inverter threshold
Nfcn fc fenb vss vss nmos_lvt l=20n nfin=2         $ fast reset when sel falls
Nfi1p fi fc vdd vdd pmos_lvt l=20n nfin=1          $ slow input edge, keep it small
Nfi1n fi fc vss vss nmos_lvt l=20n nfin=1          $ slow input edge, keep it small
Nfi2p fall fi vdd vdd pmos_lvt l=20n nfin=1        $ one gate load
Nfi2n fall fi vss vss nmos_lvt l=20n nfin=1        $ one gate load

* retire line: (a and ad and not hold) or fallback
Nrtn1 retb a rtm1 vss nmos_lvt l=20n nfin=2        $ three in series
Nrtn2 rtm1 ad rtm2 vss nmos_lvt l=20n nfin=2       $ three in series
Nrtn3 rtm2 holdb vss vss nmos_lvt l=20n nfin=2     $ three in series
Nrtn4 retb fall vss vss nmos_lvt l=20n nfin=1      $ fallback path, not timing critical
Nrtp1 rtp a vdd vdd pmos_lvt l=20n nfin=1          $ three in parallel
Nrtp2 rtp ad vdd vdd pmos_lvt l=20n nfin=1         $ three in parallel
Nrtp3 rtp holdb vdd vdd pmos_lvt l=20n nfin=1      $ three in parallel
Nrtp4 retb fall rtp vdd pmos_lvt l=20n nfin=2      $ series with the group
Nretp ret retb vdd vdd pmos_lvt l=20n nfin=2       $ two gates in the sel flop
Nretn ret retb vss vss nmos_lvt l=20n nfin=2       $ two gates in the sel flop

* wire loads
Cw1 ckb 0 {cwire}
Cw2 ck 0 {cwire}
Cw3 rfb 0 {cwire}
Cw4 rfd 0 {cwire}
Cw5 pkm1 0 {cwire}
Cw6 pkm 0 {cwire}
Cw7 pkm2 0 {cwire}
Cw8 pkmi 0 {cwire}
Cw9 pkmf1 0 {cwire}
Cw10 pkmf2 0 {cwire}
Cw11 pks1 0 {cwire}
Cw12 pks 0 {cwire}
Cw13 pks2 0 {cwire}
Cw14 pksi 0 {cwire}
Cw15 pksf1 0 {cwire}
Cw16 pksf2 0 {cwire}
Cw17 parkbr 0 {cwire}
Cw18 ijm1 0 {cwire}
Cw19 ijm 0 {cwire}
Cw20 ijm2 0 {cwire}
Cw21 ijmi 0 {cwire}
Cw22 ijmf1 0 {cwire}
Cw23 ijmf2 0 {cwire}
Cw24 ijs1 0 {cwire}
Cw25 ijs 0 {cwire}
Cw26 ijs2 0 {cwire}
Cw27 ijsi 0 {cwire}
Cw28 ijsf1 0 {cwire}
Cw29 ijsf2 0 {cwire}
Cw30 injbr 0 {cwire}
Cw31 hdm1 0 {cwire}
Cw32 hdm 0 {cwire}
Cw33 hdm2 0 {cwire}
Cw34 hdmi 0 {cwire}
Cw35 hdmf1 0 {cwire}
Cw36 hdmf2 0 {cwire}
Cw37 hds1 0 {cwire}
Cw38 hds 0 {cwire}
Cw39 hds2 0 {cwire}
Cw40 hdsi 0 {cwire}
Cw41 hdsf1 0 {cwire}
Cw42 hdsf2 0 {cwire}
Cw43 hold 0 {cwire}
Cw44 holdb 0 {cwire}
Cw45 pem1 0 {cwire}
Cw46 pem 0 {cwire}
Cw47 rstb 0 {cwire}
Cw48 rst 0 {cwire}
Cw49 pem2 0 {cwire}
Cw50 pemi 0 {cwire}
Cw51 pemf1 0 {cwire}
Cw52 pemf2 0 {cwire}
Cw53 pes1 0 {cwire}
Cw54 pes 0 {cwire}
Cw55 pes2 0 {cwire}
Cw56 pesi 0 {cwire}
Cw57 pesf1 0 {cwire}
Cw58 pesf2 0 {cwire}
Cw59 peq 0 {cwire}
Cw60 r0b 0 {cwire}
Cw61 r1b 0 {cwire}
Cw62 s5a 0 {cwire}
Cw63 s5 0 {cwire}
Cw64 s6a 0 {cwire}
Cw65 s6 0 {cwire}
Cw66 s7a 0 {cwire}
Cw67 s7 0 {cwire}
Cw68 f0x1 0 {cwire}
Cw69 d0 0 {cwire}
Cw70 f0x 0 {cwire}
Cw71 f0y 0 {cwire}
Cw72 f0y1 0 {cwire}
Cw73 o0 0 {cwire}
Cw74 f0z 0 {cwire}
Cw75 f1x1 0 {cwire}
Cw76 f1x 0 {cwire}
Cw77 f1x0 0 {cwire}
Cw78 f1y1 0 {cwire}
Cw79 f1y 0 {cwire}
Cw80 f1y2 0 {cwire}
Cw81 o1 0 {cwire}
Cw82 f1z 0 {cwire}
Cw83 f2x1 0 {cwire}
Cw84 f2x 0 {cwire}
Cw85 f2y 0 {cwire}
Cw86 f2y1 0 {cwire}
Cw87 o2 0 {cwire}
Cw88 f2z 0 {cwire}
Cw89 f3x1 0 {cwire}
Cw90 f3x 0 {cwire}
Cw91 f3x0 0 {cwire}
Cw92 f3y1 0 {cwire}
Cw93 f3y 0 {cwire}
Cw94 f3y2 0 {cwire}
Cw95 o3 0 {cwire}
Cw96 f3z 0 {cwire}
Cw97 k5a 0 {cwire}
Cw98 k5 0 {cwire}
Cw99 k6b 0 {cwire}
Cw100 k6m 0 {cwire}
Cw101 k6 0 {cwire}
Cw102 k7a 0 {cwire}
Cw103 k7 0 {cwire}
Cw104 mb 0 {cwire}
Cw105 m5 0 {cwire}
Cw106 m6 0 {cwire}
Cw107 m7 0 {cwire}
Cw108 mp1 0 {cwire}
Cw109 mp2 0 {cwire}
Cw110 dsel 0 {cwire}
Cw111 dsm 0 {cwire}
Cw112 dsp 0 {cwire}
Cw113 sx1 0 {cwire}
Cw114 sx 0 {cwire}
Cw115 sy1 0 {cwire}
Cw116 sy 0 {cwire}
Cw117 ret 0 {cwire}
Cw118 sy2 0 {cwire}
Cw119 sz 0 {cwire}
Cw120 ab 0 {cwire}
Cw121 abm 0 {cwire}
Cw122 a 0 {cwire}
Cw123 ad1 0 {cwire}
Cw124 ad 0 {cwire}
Cw125 fenb 0 {cwire}
Cw126 fenm 0 {cwire}
Cw127 fr 0 {cwire}
Cw128 fc 0 {cwire}
Cw129 fi 0 {cwire}
Cw130 fall 0 {cwire}
Cw131 retb 0 {cwire}
Cw132 rtm1 0 {cwire}
Cw133 rtm2 0 {cwire}
Cw134 rtp 0 {cwire}
.ends sia_ctr
