* Divider bench: prescaler on a free-running ring at both band ends, logic-clock divider on the reference
.include ../spice/sia_line.sp
.include ../spice/sia_presc.sp
* band change, and the start of each check after power-up and after the change
.param switch=10n start=2.5n settle=1n
.csparam half={vdd/2}
.csparam switch={switch}
.csparam start={start}
.csparam settle={settle}

* supply ramps from zero, because the TSPC nodes give the operating point no unique answer
Vdd vdd 0 pwl(0 0 200p {vdd})

* control voltage at mid-rail, as in the band search, through the pump's stand-in resistance
Vhold vhold 0 {vdd/2}
Rhold vhold vctrl 1k

* static logic levels and the band code through kit buffers
* The band steps from code 0 (fastest) to code 63 (slowest) at switch, as a search step would.
Vlo lo_src 0 0
Vhi hi_src 0 {vdd}
Vband band_src 0 pwl(0 0 {switch} 0 {switch+20p} {vdd})
Xlo 0 vdd lo_src lo BUFx2_ASAP7_75t_L
Xhi 0 vdd hi_src hi BUFx2_ASAP7_75t_L
Xband 0 vdd band_src band BUFx2_ASAP7_75t_L

* free-running ring with its bias, prescaler on s2 as in the core
Xline lo lo hi out s1 s2 s3 fb vbp vbn band band band band band band vdd 0 sia_line
Xvi vctrl hi vbp vbn icp vdd 0 sia_vi
Npd icp icp vdd vdd pmos_lvt l=40n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Xpresc s2 cnt vdd 0 sia_presc

* ring loads: counter on out, detector and buffer on fb; the logic on cnt_clk
Xctr 0 vdd out ctr INVx1_ASAP7_75t_L
Xpfd 0 vdd fb pfd INVx1_ASAP7_75t_L
Xbuf 0 vdd fb buf INVx1_ASAP7_75t_L
Xlog 0 vdd cnt log INVx1_ASAP7_75t_L

* logic clock: the reference through a kit buffer into a lone divider
Vref ref_src 0 pulse(0 {vdd} 1n 15p 15p 985p 2n)
Xref 0 vdd ref_src ref BUFx4_ASAP7_75t_L
Xdiv ref clk clkb vdd 0 sia_div2
Xlogc 0 vdd clk logc INVx1_ASAP7_75t_L

* the ring starts from a kicked state
.ic v(out)=0 v(s1)={vdd} v(s2)=0 v(s3)={vdd} v(fb)=0
* A 2 ps step lost a prescaler edge in the slow band and stopped with a time step too small;
* 1.5 ps gives the figures of a 1 ps run, edges within 0.04 ps, at tt, ss and ff.
.options method=trap klu abstol=1e-10
.save v(s2) v(cnt) v(ref) v(clk)
.tran 1.5p 38n 0 1.5p uic

.control
run

* prescaler: one output period against the next 16 ring periods, after the ring has settled in each band
let fast_from = start
let slow_from = switch + settle
meas tran fast_edge0 when v(cnt)=$&half cross=1 td=$&fast_from
meas tran fast_edge1 when v(cnt)=$&half cross=3 td=$&fast_from
meas tran fast_ring trig v(s2) val=$&half rise=1 td=$&fast_edge0 targ v(s2) val=$&half rise=17 td=$&fast_edge0
meas tran slow_edge0 when v(cnt)=$&half cross=1 td=$&slow_from
meas tran slow_edge1 when v(cnt)=$&half cross=3 td=$&slow_from
meas tran slow_ring trig v(s2) val=$&half rise=1 td=$&slow_edge0 targ v(s2) val=$&half rise=17 td=$&slow_edge0
let presc_fast_ratio = 16 * (fast_edge1 - fast_edge0) / fast_ring
let presc_slow_ratio = 16 * (slow_edge1 - slow_edge0) / slow_ring
let presc_fast_ghz = 16e-9 / fast_ring
let presc_slow_ghz = 16e-9 / slow_ring
let presc_error = abs(presc_fast_ratio - 16)
if abs(presc_slow_ratio - 16) > presc_error
  let presc_error = abs(presc_slow_ratio - 16)
end
echo "presc_fast_ghz = $&presc_fast_ghz"
echo "presc_slow_ghz = $&presc_slow_ghz"
echo "presc_fast_ratio = $&presc_fast_ratio"
echo "presc_slow_ratio = $&presc_slow_ratio"
echo "presc_error = $&presc_error"

* ring edges at the prescaler input, 20 to 80 %
let low = 0.4 * half
let high = 1.6 * half
meas tran fast_low when v(s2)=$&low rise=1 td=$&fast_from
meas tran fast_high when v(s2)=$&high rise=1 td=$&fast_low
meas tran slow_low when v(s2)=$&low rise=1 td=$&slow_from
meas tran slow_high when v(s2)=$&high rise=1 td=$&slow_low
let edge_fast_ps = (fast_high - fast_low) * 1e12
let edge_slow_ps = (slow_high - slow_low) * 1e12
echo "edge_fast_ps = $&edge_fast_ps"
echo "edge_slow_ps = $&edge_slow_ps"

* lone divider: four output periods against eight reference periods
meas tran div_out trig v(clk) val=$&half rise=2 targ v(clk) val=$&half rise=6
meas tran div_in trig v(ref) val=$&half rise=4 targ v(ref) val=$&half rise=12
let div2_ratio = 2 * div_out / div_in
echo "div2_ratio = $&div2_ratio"
if abs(div2_ratio - 2) < 0.01
  let div2_fmin_ghz = 8e-9 / div_in
  echo "div2_fmin_ghz = $&div2_fmin_ghz"
else
  echo "the lone divider does not divide by two at the reference frequency"
end
.endc
.end
