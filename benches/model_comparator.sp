ks_comparator input offset for the model, from a slow differential ramp across zero
.include ../circuits/ks_comparator.sp

vsupply vdd 0 {vdd}

* 64 kHz evaluate clock rising at 2 us, buffered by kit gates as in the clock block
vclock clock_source 0 pulse(0 {vdd} 2u 2n 2n 7.8105u 15.625u)
rclock clock_source clock 1k
vreset rstb_source 0 pwl(0 0 1u 0 1.002u {vdd})
rreset rstb_source rstb 1k

* -2 mV at the first decision to +2 mV at the 41st, 0.1 mV a cycle, at 0.9 V common mode
vinp inp_source 0 pwl(0 0.899 2u 0.899 627u 0.901)
vinn inn_source 0 pwl(0 0.901 2u 0.901 627u 0.899)
rinp inp_source inp 1meg
rinn inn_source inn 1meg
cinp inp 0 1p
cinn inn 0 1p

xdrivea clock 0 0 vdd vdd clock_b sky130_fd_sc_hd__inv_1
xdriveb clock_b 0 0 vdd vdd cmp sky130_fd_sc_hd__inv_1
ccmp cmp 0 20f
xdut vdd 0 inp inn cmp rstb q qb ks_comparator
cq q 0 30f
cqb qb 0 30f

.control
set num_threads=1
save v(q) v(inp) v(inn) v(vdd)
tran 1n 630u 0 1u
rusage time accept traniter
meas tran supply_v find v(vdd) at=1u
let half = supply_v / 2

* q 100 ns after each decision; the offset lies between the last 0 and the first 1
let ones = 0
let changes = 0
let last = 0
let cycle = 0
while cycle < 41
  let probe = 2e-6 + cycle * 15.625e-6 + 100e-9
  meas tran level find v(q) at=$&probe
  let bit = level gt half
  let ones = ones + bit
  if cycle > 0
    let changes = changes + (bit ne last)
  end
  let last = bit
  let cycle = cycle + 1
end
let decisions = cycle
let offset_mv = -2 + (41 - ones) * 0.1 - 0.05
print decisions ones changes offset_mv
.endc
.end
