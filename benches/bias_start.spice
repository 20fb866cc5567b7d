bias_start: start-up of bias from 0 V, vdd ramped from 0 to 1.2 V in 10 us
* Every node of the block starts at 0 V (.ic and uic), and the outputs' loads rise with vdd, each
* at the fraction of vdd where bias_dc holds it (ib 2/3, ibn and io 1/4, iph 3/4).
* Hand calculation: as vdd rises, z stays low, held by C (151.6 fF) against SU's gate, about
* 5 fF to its channel at 1.2 V, so SU drives microamperes into y. That turns the nl mirror and
* every ml unit on at once, and SC, now far above I_ref, charges C to vdd within a few us. SU
* then stops, and the core settles from above to I_ref at the pace of its slowest node, x, which
* carries the gates of the pair, the outputs and SC, about 7 pF of ml gate in all: 7 pF times
* the 0.1 V by which x moves from the start-up's level, over some 10 nA, is about 70 us. So I_ref
* should be within 10 % of its final value after a few hundred us, against the 1 ms allowed.
* Figures:
*   iref_dc_na      the ib output at the operating point, vdd steady
*   iref_end_na     the ib output at the end of the ramped run, 2 ms
*   end_ratio       iref_end_na over iref_dc_na: 1 once the block has started
*   t_reach_us      the first time ib reaches 90 % of iref_end_na
*   t_settle_us     the last time ib is outside 90 to 110 % of iref_end_na
*   peak_na         the largest ib during the start-up

Vdd vdd 0 {vdd} PWL(0 0 10u {vdd})
Vib ib ibl 0
Eib ibl 0 vdd 0 0.6667
Eibn ibn 0 vdd 0 0.25
Eio io 0 vdd 0 0.25
Eiph iph 0 vdd 0 0.75

X1 ib ibn io iph vdd 0 bias
.ic v(x1.x)=0 v(x1.y)=0 v(x1.r)=0 v(x1.gd)=0 v(x1.z)=0 v(x1.xa)=0 v(x1.yb)=0 v(x1.gc)=0

.control
set num_threads = 1

* operating point with vdd steady
op
let iref_dc_na = 1e9*i(vib)
echo "iref_dc_na = $&iref_dc_na"
set iref_dc = $&iref_dc_na

* ramp from 0 V
tran 0.1u 2m uic
let iout = 1e9*i(vib)
meas tran iref_end_na find iout at=2m
let end_ratio = iref_end_na/$iref_dc
let lo = 0.9*iref_end_na
let dev = abs(iout/iref_end_na - 1)
meas tran t_reach when iout=$&lo rise=1
meas tran t_settle when dev=0.1 cross=last
meas tran peak_na max iout
let t_reach_us = 1e6*t_reach
let t_settle_us = 1e6*t_settle
echo "end_ratio = $&end_ratio"
echo "t_reach_us = $&t_reach_us"
echo "t_settle_us = $&t_settle_us"
echo "peak_na = $&peak_na"
.endc
.end
