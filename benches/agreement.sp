Klover-Sigma modulator at three DC inputs, for agreement with the real-number model
.include ../circuits/ks_modulator.sp
* RST falls just ahead of the cycle-A P1 edge at first_a; each input step falls in the middle of a B,P2,
* one slow cycle ahead of the window that it feeds, and klover.agreement checks both
.param slow=31.25u first_a=281.25u step1={first_a+33*slow-3.9u} step2={first_a+66*slow-3.9u}

* supply and 64 kHz clock with 2 ns edges
VDD vdd 0 {vdd}
VCLK clk 0 pulse(0 {vdd} 0 2n 2n 7.8105u 15.625u)
VPD pd 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)

* +0.3 V, then -0.25 V, then +0.01 V differential at 0.9 V common mode, 1 kOhm per side
VINP inp_source 0 pwl(0 1.05 {step1} 1.05 {step1+2n} 0.775 {step2} 0.775 {step2+2n} 0.905)
VINN inn_source 0 pwl(0 0.75 {step1} 0.75 {step1+2n} 1.025 {step2} 1.025 {step2+2n} 0.895)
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
.tran 50n {first_a+99*slow+1.5u} 0 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(xmod.rst) v(cycle_a) v(bit) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) v(inp) v(inn)
run
rusage time accept traniter
wrdata agreement_v2.dat v(xmod.v2p) v(xmod.v2n)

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
let vin = v(inp) - v(inn)
linearize clk pd rst cycle_a bit v1 vin
wrdata agreement.dat clk pd rst cycle_a bit v1 vin
.endc
.end
