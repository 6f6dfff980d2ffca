ks_integrator1 DAC cap pair mismatch, cap A against cap B over both sides

* each DAC cap is two unit MIMs a side, as in ks_integrator1; one AC source reads each group
vap ap 0 dc 0 ac 1
xap1 ap 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xap2 ap 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
van an 0 dc 0 ac 1
xan1 an 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xan2 an 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
vbp bp 0 dc 0 ac 1
xbp1 bp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xbp2 bp 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
vbn bn 0 dc 0 ac 1
xbn1 bn 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xbn2 bn 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.control
ac lin 1 1k 1k
let omega = 2 * pi * 1k
let cap_a = imag(-i(vap) - i(van)) / omega
let cap_b = imag(-i(vbp) - i(vbn)) / omega
let dac_mismatch_pct = 200 * (cap_a - cap_b) / (cap_a + cap_b)
let dac_cap_pf = (cap_a + cap_b) / 2 * 1e12
print dac_mismatch_pct dac_cap_pf
.endc

.end
