* supply, clock source through 100 Ohm and power-down
vsupply VDD 0 {vdd}
rclock clock_source CLK 100
vpd pd_source 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)
rpd pd_source PD 100

* comparator stand-in
* the bit of cycle n is set as that cycle starts and reaches Y only while CMP is high, so Y moves
* just after P2 falls as the latch output would
* pattern 1011001000110101 from the first cycle after reset, every pair type with the toggle on either cap
vpattern pattern 0 pwl(0 0
+ {period*17.5} 0 {period*17.5+1n} {vdd}
+ {period*18.5} {vdd} {period*18.5+1n} 0
+ {period*19.5} 0 {period*19.5+1n} {vdd}
+ {period*21.5} {vdd} {period*21.5+1n} 0
+ {period*23.5} 0 {period*23.5+1n} {vdd}
+ {period*24.5} {vdd} {period*24.5+1n} 0
+ {period*27.5} 0 {period*27.5+1n} {vdd}
+ {period*29.5} {vdd} {period*29.5+1n} 0
+ {period*30.5} 0 {period*30.5+1n} {vdd}
+ {period*31.5} {vdd} {period*31.5+1n} 0
+ {period*32.5} 0 {period*32.5+1n} {vdd})
slatch pattern held CMP 0 latch
.model latch sw vt={vdd/2} vh=0.1 ron=100 roff=1g
chold held 0 1p
ey y_source 0 held 0 1
eyb yb_source 0 VDD held 1
ry y_source Y 1k
ryb yb_source YB 1k

xclocks VDD 0 CLK PD Y YB RST RSTB P1 P1B P1E P2 P2B P2E CMP S1 S1B S1E I1 I1B I1E
+ DAP DAPB DAN DANB DBP DBPB DBN DBNB D2P D2PB D2N D2NB BIT CYCLE_A ks_clocks

* switch thresholds at this corner
* Diode-connected switches at 0.1 uA a square give the gate level at which each kind of switch turns off:
* a top-plate nmos at VCMI (0.17 V, its value at -20 C, the lowest), a reference nmos at VREFN and a
* reference pmos at VREFP.
vtop_level top_level 0 0.17
xtop_switch top_gate top_gate top_level 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
itop_switch VDD top_gate 0.667u
vrefn_level refn_level 0 0.6
xrefn_switch refn_gate refn_gate refn_level 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
irefn_switch VDD refn_gate 0.28u
vrefp_level refp_level 0 1.2
xrefp_switch refp_gate refp_gate refp_level VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
irefp_switch refp_gate 0 0.28u

.save v(top_gate) v(refn_gate) v(refp_gate) v(CYCLE_A)
.save v(VDD) v(CLK) v(PD) v(RST) v(P1) v(P1B) v(P1E) v(P2) v(P2B) v(P2E) v(S1) v(S1B) v(S1E)
+ v(P1E) v(P2E) v(I1) v(I1B) v(I1E) v(DAP) v(DAN) v(DBP) v(DBN) v(D2P) v(D2N)
+ v(DAPB) v(DANB) v(DBPB) v(DBNB) v(D2PB) v(D2NB)
.tran 10n 520u 0 1u

.control
run
let half = mean(v(VDD))/2
meas tran top_off find v(top_gate) at=1u > /dev/null
meas tran n_off find v(refn_gate) at=1u > /dev/null
meas tran p_off find v(refp_gate) at=1u > /dev/null
* a main pair passes signals up to VREFP, so it starts to turn off as soon as its nmos half leaves the
* supply or its pmos half leaves ground; 0.9 and 0.1 of the supply mark that start
let n_start = 1.8*half
let p_start = 0.2*half
let select = v(D2P) + v(D2N)
* each DAC cap select rises once a slow cycle: the cap for y[2k] in A,P1 (the sum crosses half a
* supply) and the other in B,P1 (one and a half); a meas that fails keeps its old value, so the new
* delays and levels start from values that fail
let cap_select = v(DAP) + v(DAN) + v(DBP) + v(DBN)
let cap_b_level = 3*half

* wake-up
meas tran pd_release when v(PD)=half fall=1 > /dev/null
meas tran reset_release when v(RST)=half fall=1 > /dev/null
meas tran period trig v(CLK) val=half rise=1 td=pd_release targ v(CLK) val=half rise=2 td=pd_release > /dev/null
meas tran wake trig v(CLK) val=half rise=1 td=pd_release targ v(RST) val=half fall=1 td=pd_release > /dev/null
let wake_cycles = floor(wake/period)

* fast phases
* every edge is timed from the fall of the phase that turns off, since a meas result keeps only seven digits
* a pair is off once both halves of its transmission gate are off and on as soon as either half is on,
* each timed at half supply; the early copy must have fallen to the top-plate switch's threshold before
* either half of its pair starts to turn off
let gaps = vector(44)*0 + 1
let leads = vector(44)*0 + 1
let delays = vector(31)*0 + 1
let k = 1
while k < 16
  let next = k + 1
  let slot = 2*k - 2
  meas tran p1b_off trig v(P1) val=half fall=$&k td=reset_release targ v(P1B) val=half rise=$&k td=reset_release > /dev/null
  meas tran p1_start trig v(P1) val=half fall=$&k td=reset_release targ v(P1) val=n_start fall=$&k td=reset_release > /dev/null
  meas tran p1b_start trig v(P1) val=half fall=$&k td=reset_release targ v(P1B) val=p_start rise=$&k td=reset_release > /dev/null
  meas tran p1e_off trig v(P1) val=half fall=$&k td=reset_release targ v(P1E) val=top_off fall=$&k td=reset_release > /dev/null
  meas tran p2_on trig v(P1) val=half fall=$&k td=reset_release targ v(P2) val=half rise=$&k td=reset_release > /dev/null
  meas tran p2b_on trig v(P1) val=half fall=$&k td=reset_release targ v(P2B) val=half fall=$&k td=reset_release > /dev/null
  let gaps[slot] = (p2_on + p2b_on - abs(p2_on - p2b_on))/2 - (p1b_off + abs(p1b_off))/2
  let leads[slot] = (p1_start + p1b_start - abs(p1_start - p1b_start))/2 - p1e_off
  meas tran p2b_off trig v(P2) val=half fall=$&k td=reset_release targ v(P2B) val=half rise=$&k td=reset_release > /dev/null
  meas tran p2_start trig v(P2) val=half fall=$&k td=reset_release targ v(P2) val=n_start fall=$&k td=reset_release > /dev/null
  meas tran p2b_start trig v(P2) val=half fall=$&k td=reset_release targ v(P2B) val=p_start rise=$&k td=reset_release > /dev/null
  meas tran p2e_off trig v(P2) val=half fall=$&k td=reset_release targ v(P2E) val=top_off fall=$&k td=reset_release > /dev/null
  meas tran p1_on trig v(P2) val=half fall=$&k td=reset_release targ v(P1) val=half rise=$&next td=reset_release > /dev/null
  meas tran p1b_on trig v(P2) val=half fall=$&k td=reset_release targ v(P1B) val=half fall=$&next td=reset_release > /dev/null
  meas tran select_on trig v(P2) val=half fall=$&k td=reset_release targ select val=half rise=$&next td=reset_release > /dev/null
  let slot = slot + 1
  let gaps[slot] = (p1_on + p1b_on - abs(p1_on - p1b_on))/2 - (p2b_off + abs(p2b_off))/2
  let leads[slot] = (p2_start + p2b_start - abs(p2_start - p2b_start))/2 - p2e_off
  let delays[k - 1] = select_on - p1_on
  let k = k + 1
end
let k = 1
while k < 9
  let fast_a = 2*k - 1
  let fast_b = 2*k
  let cap_a_delay = -1
  let cap_b_delay = -1
  meas tran cap_a_delay trig v(P1) val=half rise=$&fast_a td=reset_release targ cap_select val=half rise=$&k td=reset_release > /dev/null
  meas tran cap_b_delay trig v(P1) val=half rise=$&fast_b td=reset_release targ cap_select val=cap_b_level rise=$&k td=reset_release > /dev/null
  let delays[13 + 2*k] = cap_a_delay
  let delays[14 + 2*k] = cap_b_delay
  let k = k + 1
end

* integrator 1 phases, once a slow cycle
let k = 1
while k < 8
  let next = k + 1
  let slot = 28 + 2*k
  meas tran s1b_off trig v(S1) val=half fall=$&k td=reset_release targ v(S1B) val=half rise=$&k td=reset_release > /dev/null
  meas tran s1_start trig v(S1) val=half fall=$&k td=reset_release targ v(S1) val=n_start fall=$&k td=reset_release > /dev/null
  meas tran s1b_start trig v(S1) val=half fall=$&k td=reset_release targ v(S1B) val=p_start rise=$&k td=reset_release > /dev/null
  meas tran s1e_off trig v(S1) val=half fall=$&k td=reset_release targ v(S1E) val=top_off fall=$&k td=reset_release > /dev/null
  meas tran i1_on trig v(S1) val=half fall=$&k td=reset_release targ v(I1) val=half rise=$&k td=reset_release > /dev/null
  meas tran i1b_on trig v(S1) val=half fall=$&k td=reset_release targ v(I1B) val=half fall=$&k td=reset_release > /dev/null
  let gaps[slot] = (i1_on + i1b_on - abs(i1_on - i1b_on))/2 - (s1b_off + abs(s1b_off))/2
  let leads[slot] = (s1_start + s1b_start - abs(s1_start - s1b_start))/2 - s1e_off
  meas tran i1b_off trig v(I1) val=half fall=$&k td=reset_release targ v(I1B) val=half rise=$&k td=reset_release > /dev/null
  meas tran i1_start trig v(I1) val=half fall=$&k td=reset_release targ v(I1) val=n_start fall=$&k td=reset_release > /dev/null
  meas tran i1b_start trig v(I1) val=half fall=$&k td=reset_release targ v(I1B) val=p_start rise=$&k td=reset_release > /dev/null
  meas tran i1e_off trig v(I1) val=half fall=$&k td=reset_release targ v(I1E) val=top_off fall=$&k td=reset_release > /dev/null
  meas tran s1_on trig v(I1) val=half fall=$&k td=reset_release targ v(S1) val=half rise=$&next td=reset_release > /dev/null
  meas tran s1b_on trig v(I1) val=half fall=$&k td=reset_release targ v(S1B) val=half fall=$&next td=reset_release > /dev/null
  let slot = slot + 1
  let gaps[slot] = (s1_on + s1b_on - abs(s1_on - s1b_on))/2 - (i1b_off + abs(i1b_off))/2
  let leads[slot] = (i1_start + i1b_start - abs(i1_start - i1b_start))/2 - i1e_off
  let k = k + 1
end

* cap assignment, sampled in the middle of each P1
* codes DAP 1, DAN 2, DBP 4, DBN 8 for the 16 fast cycles after reset, from tests/cases/clocks_pattern.txt:
* in cycle A only the select of the cap for y[2k] is high, in cycle B it is still high and the other cap's joins it
compose expected values 4 6 1 5 8 10 1 9 2 10 4 5 2 6 8 9
* the select raised in A,P1 must hold through A,P2 and into B,P1 without a dip: its nmos gate stays above 0.9 vdd
* and its pmos gate below 0.1 vdd from the middle of A,P1 to the middle of B,P1
let held_high = 1.8*half
let held_low = 0.2*half
let assignment_errors = 0
let slow = 0
while slow < 8
  let wrong = 0
  let fast = 2*slow
  while fast < 2*slow + 2
    let k = fast + 1
    meas tran p1_rise when v(P1)=half rise=$&k td=reset_release > /dev/null
    let probe = p1_rise + period/4
    meas tran dap_level find v(DAP) at=probe > /dev/null
    meas tran dan_level find v(DAN) at=probe > /dev/null
    meas tran dbp_level find v(DBP) at=probe > /dev/null
    meas tran dbn_level find v(DBN) at=probe > /dev/null
    let code = (dap_level gt half) + 2*(dan_level gt half) + 4*(dbp_level gt half) + 8*(dbn_level gt half)
    let wrong = wrong + (code ne expected[fast])
    let fast = fast + 1
  end
  let k = 2*slow + 1
  let next = k + 1
  meas tran p1a_rise when v(P1)=half rise=$&k td=reset_release > /dev/null
  meas tran p1b_rise when v(P1)=half rise=$&next td=reset_release > /dev/null
  let from_a = p1a_rise + period/4
  let to_b = p1b_rise + period/4
  let dap_min = 0
  let dan_min = 0
  let dbp_min = 0
  let dbn_min = 0
  let dapb_max = 2*half
  let danb_max = 2*half
  let dbpb_max = 2*half
  let dbnb_max = 2*half
  meas tran dap_min min v(DAP) from=from_a to=to_b > /dev/null
  meas tran dan_min min v(DAN) from=from_a to=to_b > /dev/null
  meas tran dbp_min min v(DBP) from=from_a to=to_b > /dev/null
  meas tran dbn_min min v(DBN) from=from_a to=to_b > /dev/null
  meas tran dapb_max max v(DAPB) from=from_a to=to_b > /dev/null
  meas tran danb_max max v(DANB) from=from_a to=to_b > /dev/null
  meas tran dbpb_max max v(DBPB) from=from_a to=to_b > /dev/null
  meas tran dbnb_max max v(DBNB) from=from_a to=to_b > /dev/null
  let first = 2*slow
  let held = expected[first]
  let dips = (held eq 1)*((dap_min lt held_high) + (dapb_max gt held_low))
  let dips = dips + (held eq 2)*((dan_min lt held_high) + (danb_max gt held_low))
  let dips = dips + (held eq 4)*((dbp_min lt held_high) + (dbpb_max gt held_low))
  let dips = dips + (held eq 8)*((dbn_min lt held_high) + (dbnb_max gt held_low))
  let wrong = wrong + dips
  let assignment_errors = assignment_errors + (wrong gt 0)
  let slow = slow + 1
end

* reference switches open after the top-plate switches, each timed at its own threshold
* each DAC cap is taken alone, so the select held from A,P1 counts as much as the one raised in B,P1:
* a cap's two nmos selects are never high together and its pmos pair never low together, so each sum
* below crosses its level once a slow cycle, when that cap is released at the end of B,P1
let ref_na = v(DAP) + v(DAN)
let ref_pa = v(DAPB) + v(DANB)
let ref_nb = v(DBP) + v(DBN)
let ref_pb = v(DBPB) + v(DBNB)
let ref_n2 = v(D2P) + v(D2N)
let ref_p2 = v(D2PB) + v(D2NB)
let p_sum = 2*half + p_off
let lags = vector(42)*0 + 1
let k = 1
while k < 8
  meas tran na_lag trig v(S1E) val=top_off fall=$&k td=reset_release targ ref_na val=n_off fall=$&k td=reset_release > /dev/null
  meas tran pa_lag trig v(S1E) val=top_off fall=$&k td=reset_release targ ref_pa val=p_sum rise=$&k td=reset_release > /dev/null
  meas tran nb_lag trig v(S1E) val=top_off fall=$&k td=reset_release targ ref_nb val=n_off fall=$&k td=reset_release > /dev/null
  meas tran pb_lag trig v(S1E) val=top_off fall=$&k td=reset_release targ ref_pb val=p_sum rise=$&k td=reset_release > /dev/null
  let lags[4*k - 4] = na_lag
  let lags[4*k - 3] = pa_lag
  let lags[4*k - 2] = nb_lag
  let lags[4*k - 1] = pb_lag
  meas tran n2_lag trig v(P1E) val=top_off fall=$&k td=reset_release targ ref_n2 val=n_off fall=$&k td=reset_release > /dev/null
  meas tran p2_lag trig v(P1E) val=top_off fall=$&k td=reset_release targ ref_p2 val=p_sum rise=$&k td=reset_release > /dev/null
  let lags[26 + 2*k] = n2_lag
  let lags[27 + 2*k] = p2_lag
  let k = k + 1
end
let reference_lag_ns = vecmin(lags)*1e9

let gap_ns = vecmin(gaps)*1e9
let early_ns = vecmin(leads)*1e9
let delay_ns = vecmin(delays)*1e9
let top_off_v = top_off
let reference_n_off_v = n_off
let reference_p_off_v = p_off
print gap_ns early_ns delay_ns reference_lag_ns wake_cycles assignment_errors
print top_off_v reference_n_off_v reference_p_off_v
rusage time accept traniter
.endc
