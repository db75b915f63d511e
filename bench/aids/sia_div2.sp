* Bench aid: divide by two as an XSPICE flip-flop, never a cell of the IP
.subckt sia_div2 in out outb vdd vss
.model div_in adc_bridge(in_low={0.5*vdd-1m} in_high={0.5*vdd+1m} rise_delay=1p fall_delay=1p)
.model div_ff d_dff(clk_delay=15p set_delay=15p reset_delay=15p rise_delay=1p fall_delay=1p ic=0)
.model div_out dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
Ain [in] [din] div_in
Aff dqb din null null dq dqb div_ff
Aout [dq dqb] [out outb] div_out
.ends sia_div2
