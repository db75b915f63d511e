* sia_bank: 6-bit binary-weighted switched capacitor
.include junction.sp
* Switch width as in "8.64-11.62 GHz CMOS VCO and divider in a zero-IF 802.11a/b/g
* WLAN and Bluetooth application", Section 2.2.1: fins in step with the weight give
* every bit the same R_on*C_k (3 ps at tt, 5 ps at ss), short against the stage edges,
* while the off-state drain capacitance stays a small part of C_k.
* A bit moves the node by about C_k^2 / (C_k + C_off,k + cwire). The switch node's own
* load does not follow cap_scale, so no sizing is binary at every corner; the values
* below are set from measured carries to be binary midway between ss and ff.
.subckt sia_bank node b0 b1 b2 b3 b4 b5 vss
C0 node x0 {0.545f*cap_scale}                 $ unit, sets code 63 below 2.6 GHz at ff
N0 x0 b0 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
C1 node x1 {0.942f*cap_scale}                 $ under 2 units, because the unit loses most to its switch node
N1 x1 b1 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
C2 node x2 {1.723f*cap_scale}
N2 x2 b2 vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
C3 node x3 {3.292f*cap_scale}
N3 x3 b3 vss vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
C4 node x4 {6.433f*cap_scale}
N4 x4 b4 vss vss nmos_lvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
C5 node x5 {12.722f*cap_scale}
N5 x5 b5 vss vss nmos_lvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}

Cw0 x0 0 {cwire}
Cw1 x1 0 {cwire}
Cw2 x2 0 {cwire}
Cw3 x3 0 {cwire}
Cw4 x4 0 {cwire}
Cw5 x5 0 {cwire}
.ends sia_bank
