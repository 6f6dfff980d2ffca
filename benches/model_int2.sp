ks_integrator2 full-scale steps for the model's slew rate and output swing
.include ../circuits/ks_bias.sp
.include ../circuits/ks_integrator2.sp
.param period=15.625u half={period/2} start={4*period}

* supply and references
vdd vdd 0 {vdd}
vpd pd 0 0
vrefp refp_source 0 1.2
rrefp refp_source vrefp 100
crefp vrefp 0 100p
vrefn refn_source 0 0.6
rrefn refn_source vrefn 100
crefn vrefn 0 100p

* v1 held at +0.4 V differential for four fast cycles, then -0.4 V from the reset cycles on
vinp inp_source 0 pwl(0 1.1 {start+5*period} 1.1 {start+5*period+2n} 0.7)
rinp inp_source inp 1k
vinn inn_source 0 pwl(0 0.7 {start+5*period} 0.7 {start+5*period+2n} 1.1)
rinn inn_source inn 1k

* phases with 2 ns edges; reset until the first cycle, and again through fast cycles 4 and 5
vrst rst 0 pwl(0 {vdd} {start} {vdd} {start+2n} 0 {start+4*period} 0 {start+4*period+2n} {vdd}
+ {start+6*period} {vdd} {start+6*period+2n} 0)
vrstb rstb 0 pwl(0 0 {start} 0 {start+2n} {vdd} {start+4*period} {vdd} {start+4*period+2n} 0
+ {start+6*period} 0 {start+6*period+2n} {vdd})
vp1 p1 0 pulse(0 {vdd} {start+5n} 2n 2n {half-10n} {period})
vp1b p1b 0 pulse({vdd} 0 {start+5n} 2n 2n {half-10n} {period})
vp1e p1e 0 pulse(0 {vdd} {start+5n} 2n 2n {half-14n} {period})
vp2 p2 0 pulse(0 {vdd} {start+half+5n} 2n 2n {half-10n} {period})
vp2b p2b 0 pulse({vdd} 0 {start+half+5n} 2n 2n {half-10n} {period})
vp2e p2e 0 pulse(0 {vdd} {start+half+5n} 2n 2n {half-14n} {period})

* y = -1 in fast cycles 0 to 3 and +1 in fast cycles 6 to 10, so every step is 0.35 V
vd2n d2n 0 pulse(0 {vdd} {start+20n} 2n 2n {half-25n} {period} 4)
vd2nb d2nb 0 pulse({vdd} 0 {start+20n} 2n 2n {half-25n} {period} 4)
vd2p d2p 0 pulse(0 {vdd} {start+6*period+20n} 2n 2n {half-25n} {period} 5)
vd2pb d2pb 0 pulse({vdd} 0 {start+6*period+20n} 2n 2n {half-25n} {period} 5)

xbias vdd 0 pd vrefp vrefn vcm vcmi ib1 ib2 ks_bias
xdut vdd 0 inp inn vrefp vrefn vcm vcmi ib2 outp outn p1 p1b p1e p2 p2b p2e
+ d2p d2pb d2n d2nb rst rstb ks_integrator2
xib1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ks_comparator input
ccmpp outp 0 15f
ccmpn outn 0 15f

* unit capacitor of integrator 2 at this corner
vunit unit_top 0 dc 0 ac 1
xunit unit_top 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.control
set num_threads=1
ac lin 1 1k 1k
let unit2_f = imag(-i(vunit)) / (2 * pi * 1k)
print unit2_f

* a 20 ns step resolves the slope of a slewing output
save v(outp) v(outn)
tran 20n 235u 0 20n
rusage time accept traniter
let v2 = v(outp) - v(outn)
let slope = deriv(v2)
let period = 15.625u
let start = 4 * period

* first step up and first step down: slope and size
let up_from = start + 0.5 * period
let up_to = start + period - 0.1u
let down_from = start + 6.5 * period
let down_to = start + 7 * period - 0.1u
meas tran v2_before_up find v2 at=$&up_from
meas tran v2_after_up find v2 at=$&up_to
meas tran slope_up max slope from=$&up_from to=$&up_to
meas tran v2_before_down find v2 at=$&down_from
meas tran v2_after_down find v2 at=$&down_to
meas tran slope_down min slope from=$&down_from to=$&down_to

* outputs after four steps up and after five steps down, far past the range
let high_at = start + 4 * period - 0.1u
let low_at = start + 11 * period - 0.1u
meas tran v2_high find v2 at=$&high_at
meas tran v2_low find v2 at=$&low_at

let step_up_v = v2_after_up - v2_before_up
let step_down_v = v2_before_down - v2_after_down
let slew_v_per_us = slope_up * 1e-6
if -slope_down < slope_up
  let slew_v_per_us = -slope_down * 1e-6
end
let swing_v = v2_high
if -v2_low < v2_high
  let swing_v = -v2_low
end
print step_up_v step_down_v slew_v_per_us swing_v
.endc
.end
