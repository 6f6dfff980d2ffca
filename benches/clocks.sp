Klover-Sigma ks_clocks: phase non-overlap, early lead, delayed P1, reference lag, wake-up count and DAC cap assignment
.param period=15.625u

* 64 kHz clock with 2 ns edges
vclock clock_source 0 pulse(0 {vdd} {period/2} 2n 2n {period/2-2n} {period})

.include clocks_loads.inc
.include clocks_body.inc
.end
