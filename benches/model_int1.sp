ks_integrator1 full-scale steps for the model's slew rate and output swing
.include ../circuits/ks_bias.sp
.include ../circuits/ks_integrator1.sp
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

* full-scale input, +0.6 V differential for four slow cycles, then -0.6 V from the reset cycle on
vinp inp_source 0 pwl(0 1.2 {start+9*period} 1.2 {start+9*period+2n} 0.6)
rinp inp_source inp 1k
vinn inn_source 0 pwl(0 0.6 {start+9*period} 0.6 {start+9*period+2n} 1.2)
rinn inn_source inn 1k

* phases with 2 ns edges; reset until the first cycle A, and again through slow cycle 4
vrst rst 0 pwl(0 {vdd} {start} {vdd} {start+2n} 0 {start+8*period} 0 {start+8*period+2n} {vdd}
+ {start+10*period} {vdd} {start+10*period+2n} 0)
vrstb rstb 0 pwl(0 0 {start} 0 {start+2n} {vdd} {start+8*period} {vdd} {start+8*period+2n} 0
+ {start+10*period} 0 {start+10*period+2n} {vdd})
vp1 p1 0 pulse(0 {vdd} {start+5n} 2n 2n {half-10n} {period})
vp1b p1b 0 pulse({vdd} 0 {start+5n} 2n 2n {half-10n} {period})
vp2 p2 0 pulse(0 {vdd} {start+half+5n} 2n 2n {half-10n} {period})
vp2b p2b 0 pulse({vdd} 0 {start+half+5n} 2n 2n {half-10n} {period})
vs1 s1 0 pulse(0 {vdd} {start+5n} 2n 2n {period+half-10n} {2*period})
vs1b s1b 0 pulse({vdd} 0 {start+5n} 2n 2n {period+half-10n} {2*period})
vs1e s1e 0 pulse(0 {vdd} {start+5n} 2n 2n {period+half-14n} {2*period})
vi1 i1 0 pulse(0 {vdd} {start+period+half+5n} 2n 2n {half-10n} {2*period})
vi1b i1b 0 pulse({vdd} 0 {start+period+half+5n} 2n 2n {half-10n} {2*period})
vi1e i1e 0 pulse(0 {vdd} {start+period+half+5n} 2n 2n {half-14n} {2*period})

* both caps take -1 in slow cycles 0 to 3 and +1 in slow cycles 5 to 9, so every step is 0.8 of full scale
vdan dan 0 pulse(0 {vdd} {start+20n} 2n 2n {period+half-25n} {2*period} 4)
vdanb danb 0 pulse({vdd} 0 {start+20n} 2n 2n {period+half-25n} {2*period} 4)
vdbn dbn 0 pulse(0 {vdd} {start+period+20n} 2n 2n {half-25n} {2*period} 4)
vdbnb dbnb 0 pulse({vdd} 0 {start+period+20n} 2n 2n {half-25n} {2*period} 4)
vdap dap 0 pulse(0 {vdd} {start+10*period+20n} 2n 2n {period+half-25n} {2*period} 5)
vdapb dapb 0 pulse({vdd} 0 {start+10*period+20n} 2n 2n {period+half-25n} {2*period} 5)
vdbp dbp 0 pulse(0 {vdd} {start+11*period+20n} 2n 2n {half-25n} {2*period} 5)
vdbpb dbpb 0 pulse({vdd} 0 {start+11*period+20n} 2n 2n {half-25n} {2*period} 5)

xbias vdd 0 pd vrefp vrefn vcm vcmi ib1 ib2 ks_bias
xdut vdd 0 inp inn vrefp vrefn vcm vcmi ib1 outp outn s1 s1b s1e i1 i1b i1e
+ dap dapb dan danb dbp dbpb dbn dbnb p1 p1b p2 p2b rst rstb ks_integrator1
xib2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ks_integrator2 samples only in P1, so while integrator 1 integrates only the wiring loads its outputs
cwp outp 0 24f
cwn outn 0 24f

* a 20 ns step resolves the slope of a slewing output
.tran 20n {start+20*period} 0 20n

.control
set num_threads=1
save v(outp) v(outn)
run
rusage time accept traniter
let v1 = v(outp) - v(outn)
let slope = deriv(v1)
let period = 15.625u
let start = 4 * period

* first step up and first step down: slope and size
let up_from = start + 1.5 * period
let up_to = start + 2 * period - 0.1u
let down_from = start + 11.5 * period
let down_to = start + 12 * period - 0.1u
meas tran v1_before_up find v1 at=$&up_from
meas tran v1_after_up find v1 at=$&up_to
meas tran slope_up max slope from=$&up_from to=$&up_to
meas tran v1_before_down find v1 at=$&down_from
meas tran v1_after_down find v1 at=$&down_to
meas tran slope_down min slope from=$&down_from to=$&down_to

* outputs after four steps up and after five steps down, far past the range
let high_at = start + 8 * period - 0.1u
let low_at = start + 20 * period - 0.1u
meas tran v1_high find v1 at=$&high_at
meas tran v1_low find v1 at=$&low_at

let step_up_v = v1_after_up - v1_before_up
let step_down_v = v1_before_down - v1_after_down
let slew_v_per_us = slope_up * 1e-6
if -slope_down < slope_up
  let slew_v_per_us = -slope_down * 1e-6
end
let swing_v = v1_high
if -v1_low < v1_high
  let swing_v = -v1_low
end
print step_up_v step_down_v slew_v_per_us swing_v
.endc
.end
