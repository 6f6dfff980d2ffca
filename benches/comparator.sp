ks_comparator decision time, kickback and supply current at 1 mV overdrive, and decisions at looser step control

vsupply vdd 0 {vdd}

* 64 kHz evaluate clock rising at 2 us, buffered by kit gates as in the clock block
vclock clock_source 0 pulse(0 {vdd} 2u 2n 2n 7.8105u 15.625u)
rclock clock_source clock 1k
vreset rstb_source 0 pwl(0 0 1u 0 1.002u {vdd})
rreset rstb_source rstb 1k

* held integrator outputs, differential 0.3, 1, 3, 10 and 30 mV, sign flipped at every cmp fall
* 1 MOhm into 1 pF keeps the kick on the capacitor through the decision and settles within the reset phase
vinp03 inp03_source 0 pwl(0 0.90015 9.8125u 0.90015 9.8145u 0.89985 25.4375u 0.89985 25.4395u 0.90015 41.0625u 0.90015 41.0645u 0.89985)
vinn03 inn03_source 0 pwl(0 0.89985 9.8125u 0.89985 9.8145u 0.90015 25.4375u 0.90015 25.4395u 0.89985 41.0625u 0.89985 41.0645u 0.90015)
rinp03 inp03_source inp03 1meg
rinn03 inn03_source inn03 1meg
cinp03 inp03 0 1p
cinn03 inn03 0 1p
vinp1 inp1_source 0 pwl(0 0.90050 9.8125u 0.90050 9.8145u 0.89950 25.4375u 0.89950 25.4395u 0.90050 41.0625u 0.90050 41.0645u 0.89950)
vinn1 inn1_source 0 pwl(0 0.89950 9.8125u 0.89950 9.8145u 0.90050 25.4375u 0.90050 25.4395u 0.89950 41.0625u 0.89950 41.0645u 0.90050)
rinp1 inp1_source inp1 1meg
rinn1 inn1_source inn1 1meg
cinp1 inp1 0 1p
cinn1 inn1 0 1p
vinp3 inp3_source 0 pwl(0 0.90150 9.8125u 0.90150 9.8145u 0.89850 25.4375u 0.89850 25.4395u 0.90150 41.0625u 0.90150 41.0645u 0.89850)
vinn3 inn3_source 0 pwl(0 0.89850 9.8125u 0.89850 9.8145u 0.90150 25.4375u 0.90150 25.4395u 0.89850 41.0625u 0.89850 41.0645u 0.90150)
rinp3 inp3_source inp3 1meg
rinn3 inn3_source inn3 1meg
cinp3 inp3 0 1p
cinn3 inn3 0 1p
vinp10 inp10_source 0 pwl(0 0.90500 9.8125u 0.90500 9.8145u 0.89500 25.4375u 0.89500 25.4395u 0.90500 41.0625u 0.90500 41.0645u 0.89500)
vinn10 inn10_source 0 pwl(0 0.89500 9.8125u 0.89500 9.8145u 0.90500 25.4375u 0.90500 25.4395u 0.89500 41.0625u 0.89500 41.0645u 0.90500)
rinp10 inp10_source inp10 1meg
rinn10 inn10_source inn10 1meg
cinp10 inp10 0 1p
cinn10 inn10 0 1p
vinp30 inp30_source 0 pwl(0 0.91500 9.8125u 0.91500 9.8145u 0.88500 25.4375u 0.88500 25.4395u 0.91500 41.0625u 0.91500 41.0645u 0.88500)
vinn30 inn30_source 0 pwl(0 0.88500 9.8125u 0.88500 9.8145u 0.91500 25.4375u 0.91500 25.4395u 0.88500 41.0625u 0.88500 41.0645u 0.91500)
rinp30 inp30_source inp30 1meg
rinn30 inn30_source inn30 1meg
cinp30 inp30 0 1p
cinn30 inn30 0 1p

* one comparator for each input, each with its own cmp driver and three standard-cell loads on each output
xdrive03a clock 0 0 vdd vdd clock03_b sky130_fd_sc_hd__inv_1
xdrive03b clock03_b 0 0 vdd vdd cmp03 sky130_fd_sc_hd__inv_1
ccmp03 cmp03 0 20f
xdut03 vdd 0 inp03 inn03 cmp03 rstb q03 qb03 ks_comparator
cq03 q03 0 30f
cqb03 qb03 0 30f
xdrive1a clock 0 0 vdd vdd clock1_b sky130_fd_sc_hd__inv_1
xdrive1b clock1_b 0 0 vdd vdd cmp1 sky130_fd_sc_hd__inv_1
ccmp1 cmp1 0 20f
xdut1 vdd 0 inp1 inn1 cmp1 rstb q1 qb1 ks_comparator
cq1 q1 0 30f
cqb1 qb1 0 30f
xdrive3a clock 0 0 vdd vdd clock3_b sky130_fd_sc_hd__inv_1
xdrive3b clock3_b 0 0 vdd vdd cmp3 sky130_fd_sc_hd__inv_1
ccmp3 cmp3 0 20f
xdut3 vdd 0 inp3 inn3 cmp3 rstb q3 qb3 ks_comparator
cq3 q3 0 30f
cqb3 qb3 0 30f
xdrive10a clock 0 0 vdd vdd clock10_b sky130_fd_sc_hd__inv_1
xdrive10b clock10_b 0 0 vdd vdd cmp10 sky130_fd_sc_hd__inv_1
ccmp10 cmp10 0 20f
xdut10 vdd 0 inp10 inn10 cmp10 rstb q10 qb10 ks_comparator
cq10 q10 0 30f
cqb10 qb10 0 30f
xdrive30a clock 0 0 vdd vdd clock30_b sky130_fd_sc_hd__inv_1
xdrive30b clock30_b 0 0 vdd vdd cmp30 sky130_fd_sc_hd__inv_1
ccmp30 cmp30 0 20f
xdut30 vdd 0 inp30 inn30 cmp30 rstb q30 qb30 ks_comparator
cq30 q30 0 30f
cqb30 qb30 0 30f

* the decision starts from an unstable balance, so the reference run is held to a tight tolerance
.option reltol=1e-5

.control
tran 1n 64.5u 0 100n
meas tran supply_v find v(vdd) at=1u
let half = supply_v / 2

* cycles 1 and 3 decide +1 (q rises), cycles 2 and 4 decide -1 (qb rises)
meas tran up1 trig v(cmp1) val=$&half rise=1 targ v(q1) val=$&half rise=1
meas tran down1 trig v(cmp1) val=$&half rise=2 targ v(qb1) val=$&half rise=1
meas tran up2 trig v(cmp1) val=$&half rise=3 targ v(q1) val=$&half rise=2
meas tran down2 trig v(cmp1) val=$&half rise=4 targ v(qb1) val=$&half rise=2
let decision = up1
if down1 > decision
  let decision = down1
end
if up2 > decision
  let decision = up2
end
if down2 > decision
  let decision = down2
end
let decision_ns = decision * 1e9

* largest input excursion within 200 ns of each cmp rise, against the value just before it
let kick = 0
let kick_diff = 0
let cycle = 0
while cycle < 4
  let start = 2e-6 + cycle * 15.625e-6
  let before = start - 1e-9
  let stop = start + 200e-9
  meas tran held_p find v(inp1) at=$&before
  meas tran held_n find v(inn1) at=$&before
  let shift_p = abs(v(inp1) - held_p)
  let shift_n = abs(v(inn1) - held_n)
  let shift_diff = abs(v(inp1) - v(inn1) - held_p + held_n)
  meas tran peak_p max shift_p from=$&start to=$&stop
  meas tran peak_n max shift_n from=$&start to=$&stop
  meas tran peak_diff max shift_diff from=$&start to=$&stop
  if peak_p > kick
    let kick = peak_p
  end
  if peak_n > kick
    let kick = peak_n
  end
  if peak_diff > kick_diff
    let kick_diff = peak_diff
  end
  let cycle = cycle + 1
end
let kickback_mv = kick * 1e3
let kickback_diff_mv = kick_diff * 1e3

meas tran supply avg i(vsupply) from=17.625u to=64.5u
let supply_ua = abs(supply) * 1e6 / 5

* q 100 ns after each cmp rise must read 1, 0, 1, 0 for every input, at every tolerance
set threshold = "$&half"
let decision_errors = 0
let cycle = 0
while cycle < 4
  let probe = 2e-6 + cycle * 15.625e-6 + 100e-9
  let want = (cycle eq 0) + (cycle eq 2)
  meas tran level03 find v(q03) at=$&probe
  let decision_errors = decision_errors + ((level03 gt $threshold) ne want)
  meas tran level1 find v(q1) at=$&probe
  let decision_errors = decision_errors + ((level1 gt $threshold) ne want)
  meas tran level3 find v(q3) at=$&probe
  let decision_errors = decision_errors + ((level3 gt $threshold) ne want)
  meas tran level10 find v(q10) at=$&probe
  let decision_errors = decision_errors + ((level10 gt $threshold) ne want)
  meas tran level30 find v(q30) at=$&probe
  let decision_errors = decision_errors + ((level30 gt $threshold) ne want)
  let cycle = cycle + 1
end
print decision_ns kickback_mv kickback_diff_mv supply_ua decision_errors

* The same inputs at reltol = 1e-4 with trtol = 40 and 80, far above the long decks' 7. A trapezoidal step
* longer than twice the regeneration time constant flips a decision, so these runs show the margin.
set step_control_total = 0
foreach control 40 80
  option reltol=1e-4 trtol=$control
  tran 1n 64.5u 0 100n
  let errors = $step_control_total
  let cycle = 0
  while cycle < 4
    let probe = 2e-6 + cycle * 15.625e-6 + 100e-9
    let want = (cycle eq 0) + (cycle eq 2)
    meas tran level03 find v(q03) at=$&probe
    let errors = errors + ((level03 gt $threshold) ne want)
    meas tran level1 find v(q1) at=$&probe
    let errors = errors + ((level1 gt $threshold) ne want)
    meas tran level3 find v(q3) at=$&probe
    let errors = errors + ((level3 gt $threshold) ne want)
    meas tran level10 find v(q10) at=$&probe
    let errors = errors + ((level10 gt $threshold) ne want)
    meas tran level30 find v(q30) at=$&probe
    let errors = errors + ((level30 gt $threshold) ne want)
    let cycle = cycle + 1
  end
  set step_control_total = "$&errors"
end
let step_control_errors = $step_control_total
print step_control_errors

* the same inputs at ngspice's default tolerance, which no deck uses
option reltol=1e-3 trtol=7
tran 1n 64.5u 0 100n
let default_tolerance_errors = 0
let cycle = 0
while cycle < 4
  let probe = 2e-6 + cycle * 15.625e-6 + 100e-9
  let want = (cycle eq 0) + (cycle eq 2)
  meas tran level03 find v(q03) at=$&probe
  let default_tolerance_errors = default_tolerance_errors + ((level03 gt $threshold) ne want)
  meas tran level1 find v(q1) at=$&probe
  let default_tolerance_errors = default_tolerance_errors + ((level1 gt $threshold) ne want)
  meas tran level3 find v(q3) at=$&probe
  let default_tolerance_errors = default_tolerance_errors + ((level3 gt $threshold) ne want)
  meas tran level10 find v(q10) at=$&probe
  let default_tolerance_errors = default_tolerance_errors + ((level10 gt $threshold) ne want)
  meas tran level30 find v(q30) at=$&probe
  let default_tolerance_errors = default_tolerance_errors + ((level30 gt $threshold) ne want)
  let cycle = cycle + 1
end
print default_tolerance_errors
rusage time accept traniter
.endc

.end
