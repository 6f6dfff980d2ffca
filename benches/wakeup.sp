Klover-Sigma wake-up after 1 ms of power-down
.include ../circuits/ks_modulator.sp

* supply and 64 kHz clock with 2 ns edges, PD released at 1 ms
VDD vdd 0 {vdd}
VCLK clk 0 pulse(0 {vdd} 0 2n 2n 7.8105u 15.625u)
VPD pd 0 pwl(0 {vdd} 1m {vdd} 1.000002m 0)

* zero differential input at 0.9 V, 1 kOhm per side
VINP inp_source 0 0.9
VINN inn_source 0 0.9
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

* solver and step control as in the modulator deck
.option klu bypass=1
.tran 50n 2.2m 0 1u

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(xmod.rst) v(xmod.vcmi) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n)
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
let vcmi = v(xmod.vcmi)
let out1p = v(xmod.v1p)
let out1n = v(xmod.v1n)
let out2p = v(xmod.v2p)
let out2n = v(xmod.v2n)
let sum1p = v(xmod.xint1.sump)
let sum1n = v(xmod.xint1.sumn)
let sum2p = v(xmod.xint2.sump)
let sum2n = v(xmod.xint2.sumn)
linearize clk pd vcmi out1p out1n out2p out2n sum1p sum1n sum2p sum2n
wrdata wakeup.dat clk pd vcmi out1p out1n out2p out2n sum1p sum1n sum2p sum2n
.endc
.end
