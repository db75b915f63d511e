* sia_bank: 6-bit binary-weighted switched capacitor
.include junction.sp
* Switch width as in "8.64-11.62 GHz CMOS VCO and divider in a zero-IF 802.11a/b/g
* WLAN and Bluetooth application", Section 2.2.1: fins in step with the weight give
* every bit the same R_on*C_k, while the off-state drain capacitance stays a small part of C_k.
* The fins are about 1.5 times the binary count. With the starved stage a larger R_on*C_k made a
* code slower than the sum of its bits (0.6% at ff), and the loop model's ring table, which
* adds bits, then bent dT/dv near mid-rail.
* A bit moves the node by about C_k^2 / (C_k + C_off,k + cwire). The switch node's own
* load does not follow cap_scale, so no sizing is binary at every corner; the values
* below are set from measured carries to be binary midway between ss and ff.
.subckt sia_bank node b0 b1 b2 b3 b4 b5 vss
C0 node x0 {0.3712f*cap_scale}                 $ unit, sets code 63 at mid-rail near 2.8 GHz at ff
N0 x0 b0 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
C1 node x1 {0.6348f*cap_scale}                 $ under 2 units, because the unit loses most to its switch node
N1 x1 b1 vss vss nmos_lvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
C2 node x2 {1.149f*cap_scale}
N2 x2 b2 vss vss nmos_lvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
C3 node x3 {2.168f*cap_scale}
N3 x3 b3 vss vss nmos_lvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
C4 node x4 {4.202f*cap_scale}
N4 x4 b4 vss vss nmos_lvt l=20n nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
C5 node x5 {8.264f*cap_scale}
N5 x5 b5 vss vss nmos_lvt l=20n nfin=48 asej={jarea(48)} adej={jarea(48)} psej={jperim(48)} pdej={jperim(48)}

Cw0 x0 0 {cwire}
Cw1 x1 0 {cwire}
Cw2 x2 0 {cwire}
Cw3 x3 0 {cwire}
Cw4 x4 0 {cwire}
Cw5 x5 0 {cwire}
.ends sia_bank
