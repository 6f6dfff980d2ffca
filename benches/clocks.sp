Klover-Sigma ks_clocks: phase non-overlap, early lead, delayed P1, reference lag, wake-up count and DAC cap assignment
.param period=15.625u

* supply, clock and power-down
vsupply VDD 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} {period/2} 2n 2n {period/2-2n} {period})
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

* switch and pin loads
crst RST 0 60f
crstb RSTB 0 60f
cp1 P1 0 60f
cp1b P1B 0 60f
cp1e P1E 0 60f
cp2 P2 0 60f
cp2b P2B 0 60f
cp2e P2E 0 60f
ccmp CMP 0 20f
cs1 S1 0 100f
cs1b S1B 0 100f
cs1e S1E 0 60f
ci1 I1 0 100f
ci1b I1B 0 100f
ci1e I1E 0 60f
cdap DAP 0 60f
cdapb DAPB 0 60f
cdan DAN 0 60f
cdanb DANB 0 60f
cdbp DBP 0 60f
cdbpb DBPB 0 60f
cdbn DBN 0 60f
cdbnb DBNB 0 60f
cd2p D2P 0 60f
cd2pb D2PB 0 60f
cd2n D2N 0 60f
cd2nb D2NB 0 60f
cbit BIT 0 100f
ccycle CYCLE_A 0 20f

.save v(VDD) v(CLK) v(PD) v(RST) v(P1) v(P1B) v(P1E) v(P2) v(P2B) v(P2E) v(S1) v(S1B) v(S1E)
+ v(I1) v(I1B) v(I1E) v(DAP) v(DAN) v(DBP) v(DBN) v(D2P) v(D2N)
+ v(DAPB) v(DANB) v(DBPB) v(DBNB) v(D2PB) v(D2NB)
.tran 10n 520u 0 1u

.control
run
let half = mean(v(VDD))/2
let select = v(D2P) + v(D2N)

* wake-up
meas tran pd_release when v(PD)=half fall=1 > /dev/null
meas tran reset_release when v(RST)=half fall=1 > /dev/null
meas tran period trig v(CLK) val=half rise=1 td=pd_release targ v(CLK) val=half rise=2 td=pd_release > /dev/null
meas tran wake trig v(CLK) val=half rise=1 td=pd_release targ v(RST) val=half fall=1 td=pd_release > /dev/null
let wake_cycles = floor(wake/period)

* fast phases
* every edge is timed from the fall of the phase that turns off, since a meas result keeps only seven digits
* a pair is off once both halves of its transmission gate are off and on as soon as either half is on,
* and its early copy must fall before either half starts to turn off
let gaps = vector(44)*0 + 1
let leads = vector(44)*0 + 1
let delays = vector(15)*0 + 1
let k = 1
while k < 16
  let next = k + 1
  let slot = 2*k - 2
  meas tran p1b_off trig v(P1) val=half fall=$&k td=reset_release targ v(P1B) val=half rise=$&k td=reset_release > /dev/null
  meas tran p1e_off trig v(P1) val=half fall=$&k td=reset_release targ v(P1E) val=half fall=$&k td=reset_release > /dev/null
  meas tran p2_on trig v(P1) val=half fall=$&k td=reset_release targ v(P2) val=half rise=$&k td=reset_release > /dev/null
  meas tran p2b_on trig v(P1) val=half fall=$&k td=reset_release targ v(P2B) val=half fall=$&k td=reset_release > /dev/null
  let gaps[slot] = (p2_on + p2b_on - abs(p2_on - p2b_on))/2 - (p1b_off + abs(p1b_off))/2
  let leads[slot] = (p1b_off - abs(p1b_off))/2 - p1e_off
  meas tran p2b_off trig v(P2) val=half fall=$&k td=reset_release targ v(P2B) val=half rise=$&k td=reset_release > /dev/null
  meas tran p2e_off trig v(P2) val=half fall=$&k td=reset_release targ v(P2E) val=half fall=$&k td=reset_release > /dev/null
  meas tran p1_on trig v(P2) val=half fall=$&k td=reset_release targ v(P1) val=half rise=$&next td=reset_release > /dev/null
  meas tran p1b_on trig v(P2) val=half fall=$&k td=reset_release targ v(P1B) val=half fall=$&next td=reset_release > /dev/null
  meas tran select_on trig v(P2) val=half fall=$&k td=reset_release targ select val=half rise=$&next td=reset_release > /dev/null
  let slot = slot + 1
  let gaps[slot] = (p1_on + p1b_on - abs(p1_on - p1b_on))/2 - (p2b_off + abs(p2b_off))/2
  let leads[slot] = (p2b_off - abs(p2b_off))/2 - p2e_off
  let delays[k - 1] = select_on - p1_on
  let k = k + 1
end

* integrator 1 phases, once a slow cycle
let k = 1
while k < 8
  let next = k + 1
  let slot = 28 + 2*k
  meas tran s1b_off trig v(S1) val=half fall=$&k td=reset_release targ v(S1B) val=half rise=$&k td=reset_release > /dev/null
  meas tran s1e_off trig v(S1) val=half fall=$&k td=reset_release targ v(S1E) val=half fall=$&k td=reset_release > /dev/null
  meas tran i1_on trig v(S1) val=half fall=$&k td=reset_release targ v(I1) val=half rise=$&k td=reset_release > /dev/null
  meas tran i1b_on trig v(S1) val=half fall=$&k td=reset_release targ v(I1B) val=half fall=$&k td=reset_release > /dev/null
  let gaps[slot] = (i1_on + i1b_on - abs(i1_on - i1b_on))/2 - (s1b_off + abs(s1b_off))/2
  let leads[slot] = (s1b_off - abs(s1b_off))/2 - s1e_off
  meas tran i1b_off trig v(I1) val=half fall=$&k td=reset_release targ v(I1B) val=half rise=$&k td=reset_release > /dev/null
  meas tran i1e_off trig v(I1) val=half fall=$&k td=reset_release targ v(I1E) val=half fall=$&k td=reset_release > /dev/null
  meas tran s1_on trig v(I1) val=half fall=$&k td=reset_release targ v(S1) val=half rise=$&next td=reset_release > /dev/null
  meas tran s1b_on trig v(I1) val=half fall=$&k td=reset_release targ v(S1B) val=half fall=$&next td=reset_release > /dev/null
  let slot = slot + 1
  let gaps[slot] = (s1_on + s1b_on - abs(s1_on - s1b_on))/2 - (i1b_off + abs(i1b_off))/2
  let leads[slot] = (i1b_off - abs(i1b_off))/2 - i1e_off
  let k = k + 1
end

* cap assignment, sampled in the middle of each P1
* codes DAP 1, DAN 2, DBP 4, DBN 8 for the 16 fast cycles after reset; both caps charge in cycle B
compose expected values 0 6 0 5 0 10 0 9 0 10 0 5 0 6 0 9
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
  let assignment_errors = assignment_errors + (wrong gt 0)
  let slow = slow + 1
end

* reference switches open after the top-plate switches
* the top-plate nmos at VCMI is taken as off only below 0.3 vdd, a reference nmos already below 0.7 vdd
* and a reference pmos above 0.3 vdd, so each lag is a lower bound
let ref_n1 = v(DAP) + v(DAN) + v(DBP) + v(DBN)
let ref_p1 = v(DAPB) + v(DANB) + v(DBPB) + v(DBNB)
let ref_n2 = v(D2P) + v(D2N)
let ref_p2 = v(D2PB) + v(D2NB)
let top_off = 0.6*half
let n1_off = 2.8*half
let p1_off = 5.2*half
let n2_off = 1.4*half
let p2_off = 2.6*half
let lags = vector(28)*0 + 1
let k = 1
while k < 8
  meas tran n1_lag trig v(S1E) val=top_off fall=$&k td=reset_release targ ref_n1 val=n1_off fall=$&k td=reset_release > /dev/null
  meas tran p1_lag trig v(S1E) val=top_off fall=$&k td=reset_release targ ref_p1 val=p1_off rise=$&k td=reset_release > /dev/null
  let lags[2*k - 2] = n1_lag
  let lags[2*k - 1] = p1_lag
  meas tran n2_lag trig v(P1E) val=top_off fall=$&k td=reset_release targ ref_n2 val=n2_off fall=$&k td=reset_release > /dev/null
  meas tran p2_lag trig v(P1E) val=top_off fall=$&k td=reset_release targ ref_p2 val=p2_off rise=$&k td=reset_release > /dev/null
  let lags[12 + 2*k] = n2_lag
  let lags[13 + 2*k] = p2_lag
  let k = k + 1
end
let reference_lag_ns = vecmin(lags)*1e9

let gap_ns = vecmin(gaps)*1e9
let early_ns = vecmin(leads)*1e9
let delay_ns = vecmin(delays)*1e9
print gap_ns early_ns delay_ns reference_lag_ns wake_cycles assignment_errors
rusage time
.endc
.end
