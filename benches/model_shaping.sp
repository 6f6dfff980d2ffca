Klover-Sigma ks_clocks DAC cap assignment over a bit pattern, for the model's shaping table
.include ../circuits/ks_clocks.sp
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
* pattern 0001110001110110100101011101100110001000 from the first cycle after reset; under the shaping
* rule, and with a toggle that never moves, always moves or moves on equal pairs, it takes every
* pair with the toggle on each cap that the toggle reaches
vpattern pattern 0 pwl(0 0
+ {period*20.5} 0 {period*20.5+1n} {vdd}
+ {period*23.5} {vdd} {period*23.5+1n} 0
+ {period*26.5} 0 {period*26.5+1n} {vdd}
+ {period*29.5} {vdd} {period*29.5+1n} 0
+ {period*30.5} 0 {period*30.5+1n} {vdd}
+ {period*32.5} {vdd} {period*32.5+1n} 0
+ {period*33.5} 0 {period*33.5+1n} {vdd}
+ {period*34.5} {vdd} {period*34.5+1n} 0
+ {period*36.5} 0 {period*36.5+1n} {vdd}
+ {period*37.5} {vdd} {period*37.5+1n} 0
+ {period*38.5} 0 {period*38.5+1n} {vdd}
+ {period*39.5} {vdd} {period*39.5+1n} 0
+ {period*40.5} 0 {period*40.5+1n} {vdd}
+ {period*43.5} {vdd} {period*43.5+1n} 0
+ {period*44.5} 0 {period*44.5+1n} {vdd}
+ {period*46.5} {vdd} {period*46.5+1n} 0
+ {period*48.5} 0 {period*48.5+1n} {vdd}
+ {period*50.5} {vdd} {period*50.5+1n} 0
+ {period*53.5} 0 {period*53.5+1n} {vdd}
+ {period*54.5} {vdd} {period*54.5+1n} 0)
slatch pattern held CMP 0 latch
.model latch sw vt={vdd/2} vh=0.1 ron=100 roff=1g
chold held 0 1p
ey y_source 0 held 0 1
eyb yb_source 0 VDD held 1
ry y_source Y 1k
ryb yb_source YB 1k

xclocks VDD 0 CLK PD Y YB RST RSTB P1 P1B P1E P2 P2B P2E CMP S1 S1B S1E I1 I1B I1E
+ DAP DAPB DAN DANB DBP DBPB DBN DBNB D2P D2PB D2N D2NB BIT CYCLE_A ks_clocks

* switch and pin loads, as in the clocks bench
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

* KLU and device bypass as in the long decks, at the default step control: the same masks in 0.59 times the CPU
.option klu bypass=1
.tran 10n {period*62} 0 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(CLK) v(RST) v(P1) v(CYCLE_A) v(Y) v(DAP) v(DAN) v(DBP) v(DBN) v(xclocks.toggle)
run
rusage time accept traniter
let p1 = v(P1)
let rst = v(RST)
let cycle_a = v(CYCLE_A)
let y = v(Y)
let dap = v(DAP)
let dan = v(DAN)
let dbp = v(DBP)
let dbn = v(DBN)
let toggle = v(xclocks.toggle)
linearize p1 rst cycle_a y dap dan dbp dbn toggle
wrdata shaping.dat p1 rst cycle_a y dap dan dbp dbn toggle
.endc
.end
