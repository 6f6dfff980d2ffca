Klover-Sigma modulator converting +0.3 V DC
.include ../circuits/ks_modulator.sp

* supply and 64 kHz clock with 2 ns edges
VDD vdd 0 {vdd}
VCLK clk 0 pulse(0 {vdd} 0 2n 2n 7.8105u 15.625u)
VPD pd 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)

* +0.3 V differential at 0.9 V common mode, 1 kOhm per side
VINP inp_source 0 1.05
VINN inn_source 0 0.75
RINP inp_source inp 1k
RINN inn_source inn 1k

* references through 100 Ohm, 100 pF at each pin
VREFP vrefp_source 0 1.2
VREFN vrefn_source 0 0.6
RREFP vrefp_source vrefp 100
RREFN vrefn_source vrefn 100
CREFP vrefp 0 100p
CREFN vrefn 0 100p

XMOD vdd 0 inp inn vrefp vrefn clk pd bit cycle_a ks_modulator
* decimator input and pin wiring
CBIT bit 0 50f
CCYCLE cycle_a 0 50f

* Step control stays at the default trtol. With the clock block's RC-timed phases a held cap-select
* latch flipped during a comparator decision at trtol = 20, which dac_steps caught.
.option klu bypass=1
.tran 50n 4.9m 0 1u

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(xmod.rst) v(cycle_a) v(bit) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) v(xmod.vcmi) i(VDD)
+ v(xmod.xint1.sump) v(xmod.xint1.sumn) v(xmod.xint2.sump) v(xmod.xint2.sumn)
run
rusage time accept traniter

* accepted timepoints per converting fast cycle, counted on the raw record before linearize
let half = vecmax(v(clk)) / 2
meas tran reset_fall when v(xmod.rst)=$&half fall=1
let converting = time gt reset_fall
let converting_cycles = (time[length(time) - 1] - reset_fall) / 15.625u
let timepoints_per_cycle = mean(converting) * length(converting) / converting_cycles
print timepoints_per_cycle
let clk = v(clk)
let pd = v(pd)
let rst = v(xmod.rst)
let cycle_a = v(cycle_a)
let bit = v(bit)
let v1 = v(xmod.v1p) - v(xmod.v1n)
let v2 = v(xmod.v2p) - v(xmod.v2n)
let vcmi = v(xmod.vcmi)
let charge = integ(-i(VDD))
let sum1p = v(xmod.xint1.sump)
let sum1n = v(xmod.xint1.sumn)
let sum2p = v(xmod.xint2.sump)
let sum2n = v(xmod.xint2.sumn)
linearize clk pd rst cycle_a bit v1 v2 vcmi charge sum1p sum1n sum2p sum2n
wrdata modulator.dat clk pd rst cycle_a bit v1 v2 vcmi charge sum1p sum1n sum2p sum2n
.endc
.end
