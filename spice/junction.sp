* Junction area and perimeter of one own device, from its fin count
* ASAP7 design rule manual: fin pitch 27 nm (Section 3.3, FIN.S.1), gate pitch 54 nm and
* gate width 20 nm (Section 3.4, GATE.S.1 and GATE.W.1). Each fin's source or drain is taken
* as one fin pitch wide and one gate pitch less the gate long (34 nm). The perimeter is the
* diffusion strip's edge away from the gate plus its two ends; the gate edge is CJSWG's.
.param fin_pitch=27n sd_length=34n
.func jarea(n) {n*fin_pitch*sd_length}
.func jperim(n) {n*fin_pitch+2*sd_length}
