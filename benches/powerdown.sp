Klover-Sigma supply current in power-down with the clock running
.include ../circuits/ks_modulator.sp

VDD vdd 0 {vdd}
VCLK clk 0 pulse(0 {vdd} 0 2n 2n 7.8105u 15.625u)
VPD pd 0 {vdd}

VINP inp_source 0 1.05
VINN inn_source 0 0.75
RINP inp_source inp 1k
RINN inn_source inn 1k

VREFP vrefp_source 0 1.2
VREFN vrefn_source 0 0.6
RREFP vrefp_source vrefp 100
RREFN vrefn_source vrefn 100
CREFP vrefp 0 100p
CREFN vrefn 0 100p

XMOD vdd 0 inp inn vrefp vrefn clk pd bit cycle_a ks_modulator
CBIT bit 0 50f
CCYCLE cycle_a 0 50f

.tran 50n 200u 0 1u

.control
save i(VDD) i(VREFP) i(VREFN)
run
rusage time accept traniter
* whole clock cycles after the start-up transient
meas tran supply_avg avg i(VDD) from=62.5u to=187.5u
meas tran reference_avg avg i(VREFP) from=62.5u to=187.5u
let supply_current_ua = -supply_avg * 1e6
let reference_current_ua = abs(reference_avg) * 1e6
print supply_current_ua reference_current_ua
.endc
.end
