* Bench aid: select counter from XSPICE gates, never a cell of the IP
* A one-hot shift register, cleared while sel is high, counts falling clk edges after each
* injection; the Nth sets sel. Once both ref and fb are high, sel retires 60 ps later.
.subckt sia_ctr clk ref fb park inject r0 r1 sel selb pfd_en vdd vss
.model ctr_in adc_bridge(in_low={0.5*vdd-1m} in_high={0.5*vdd+1m} rise_delay=1p fall_delay=1p)
.model ctr_out dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model ctr_ff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)
.model ctr_ff1 d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=1)
.model ctr_inv d_inverter(rise_delay=1p fall_delay=1p)
.model ctr_and d_and(rise_delay=1p fall_delay=1p)
.model ctr_or d_or(rise_delay=1p fall_delay=1p)
.model ctr_hold d_buffer(rise_delay=60p fall_delay=60p)
.model ctr_one d_pullup
.model ctr_zero d_pulldown

Ain [clk ref fb park inject r0 r1] [dclk dref dfb dpark dinject dr0 dr1] ctr_in
Aone done ctr_one
Azero dzero ctr_zero

* modes on the reference falling edge
Arefn dref drefn ctr_inv
Apark dpark drefn dzero dzero dpark_r dpark_rn ctr_ff1
Ainject dinject drefn dzero dzero dinject_r dinject_rn ctr_ff

* count falling clk edges since the last injection
Aclkn dclk dclkn ctr_inv
Aq1 done dclkn dzero dsel q1 q1n ctr_ff
Aq2 q1 dclkn dzero dsel q2 q2n ctr_ff
Aq3 q2 dclkn dzero dsel q3 q3n ctr_ff
Aq4 q3 dclkn dzero dsel q4 q4n ctr_ff
Aq5 q4 dclkn dzero dsel q5 q5n ctr_ff
Aq6 q5 dclkn dzero dsel q6 q6n ctr_ff
Aq7 q6 dclkn dzero dsel q7 q7n ctr_ff
Aq8 q7 dclkn dzero dsel q8 q8n ctr_ff

* ratio select
Ar0n dr0 dr0n ctr_inv
Ar1n dr1 dr1n ctr_inv
An6 [q6 dr1n dr0n] t6 ctr_and
An7 [q7 dr1n dr0] t7 ctr_and
An8 [q8 dr1 dr0n] t8 ctr_and
Acount [t6 t7 t8] counted ctr_or
Alaunch [counted dinject_r dpark_rn] launch ctr_and
Aset [launch dpark_r] selset ctr_or

* retire after the later of the injected edge and fb
Armode [dinject_r dpark_rn] rmode ctr_and
Aselin dsel dseln ctr_inv
Aboth [dref dfb] dboth ctr_and
Aretire rmode dboth dzero dseln rt rtn ctr_ff
Ahold rt rtd ctr_hold
Afree [dpark_rn dinject_rn] free ctr_and
Areset [rtd free] selreset ctr_or

Asel dzero dzero selset selreset dsel dselb ctr_ff1

* detector enable changes on sel falling
Aen dinject_r dselb dzero dzero den den_n ctr_ff

Aout [dsel dselb den] [sel selb pfd_en] ctr_out
.ends sia_ctr
