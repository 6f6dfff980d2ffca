ks_comparator decision time, kickback and supply current at 1 mV overdrive

vsupply vdd 0 {vdd}

* evaluate clock, 64 kHz, rises at 2 us
vclock cmp_source 0 pulse(0 {vdd} 2u 2n 2n 7.8105u 15.625u)
rclock cmp_source cmp 1k
vreset rstb_source 0 pwl(0 0 1u 0 1.002u {vdd})
rreset rstb_source rstb 1k

* held integrator outputs, 1 mV differential with its sign flipped at every cmp fall
* 1 MOhm into 1 pF keeps the kick on the capacitor through the decision and settles within the reset phase
vinp inp_source 0 pwl(0 0.9005 9.8125u 0.9005 9.8145u 0.8995 25.4375u 0.8995 25.4395u 0.9005 41.0625u 0.9005 41.0645u 0.8995)
vinn inn_source 0 pwl(0 0.8995 9.8125u 0.8995 9.8145u 0.9005 25.4375u 0.9005 25.4395u 0.8995 41.0625u 0.8995 41.0645u 0.9005)
rinp inp_source inp 1meg
rinn inn_source inn 1meg
cinp inp 0 1p
cinn inn 0 1p

* the default reltol lets a 1 mV decision go either way and can hold the latch at its balance point
.option reltol=1e-5

xdut vdd 0 inp inn cmp rstb q qb ks_comparator

* three standard-cell inputs on each output
cq q 0 30f
cqb qb 0 30f

.control
tran 1n 64.5u 0 100n
meas tran supply_v find v(vdd) at=1u
let half = supply_v / 2

* cycles 1 and 3 decide +1 (q rises), cycles 2 and 4 decide -1 (qb rises)
meas tran up1 trig v(cmp) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran down1 trig v(cmp) val=$&half rise=2 targ v(qb) val=$&half rise=1
meas tran up2 trig v(cmp) val=$&half rise=3 targ v(q) val=$&half rise=2
meas tran down2 trig v(cmp) val=$&half rise=4 targ v(qb) val=$&half rise=2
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
  meas tran held_p find v(inp) at=$&before
  meas tran held_n find v(inn) at=$&before
  let shift_p = abs(v(inp) - held_p)
  let shift_n = abs(v(inn) - held_n)
  let shift_diff = abs(v(inp) - v(inn) - held_p + held_n)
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
let supply_ua = abs(supply) * 1e6
print decision_ns kickback_mv kickback_diff_mv supply_ua
rusage time
.endc

.end
