* sia_bank: 6-bit binary-weighted switched capacitor
.include junction.sp
* Switch sizing follows "8.64-11.62 GHz CMOS VCO and divider in a zero-IF
* 802.11a/b/g WLAN and Bluetooth application", Section 2.2.1: one fin per
* 0.22 fF unit keeps R_on*C_u near 1.2 ps against a 20 ps stage delay,
* while the off-state drain capacitance still leaves each bit a clear step.
.subckt sia_bank node b0 b1 b2 b3 b4 b5 vss
C0 node x0 {0.22f*cap_scale}                  $ unit, sets the code 63 band below 2.8 GHz at ff
N0 x0 b0 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}        $ one fin per unit
C1 node x1 {0.44f*cap_scale}                  $ 2 units
N1 x1 b1 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}        $ scales with the weight
C2 node x2 {0.88f*cap_scale}                  $ 4 units
N2 x2 b2 vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}        $ scales with the weight
C3 node x3 {1.76f*cap_scale}                  $ 8 units
N3 x3 b3 vss vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}        $ scales with the weight
C4 node x4 {3.52f*cap_scale}                  $ 16 units
N4 x4 b4 vss vss nmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}       $ scales with the weight
C5 node x5 {7.04f*cap_scale}                  $ 32 units
N5 x5 b5 vss vss nmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}       $ scales with the weight

Cw0 x0 0 {cwire}
Cw1 x1 0 {cwire}
Cw2 x2 0 {cwire}
Cw3 x3 0 {cwire}
Cw4 x4 0 {cwire}
Cw5 x5 0 {cwire}
.ends sia_bank
