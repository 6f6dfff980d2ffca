Klover-Sigma ks_clocks with 50 ns CLK edges: wake-up count, DAC cap assignment and phase timing
.param period=15.625u edge=62.5n

* CLK ramps take 62.5 ns from 0 to 100%, 50 ns from 10 to 90%. Each ramp is the sum of 16 steps in
* series, so that ngspice starts a short step every 3.9 ns. On a single straight ramp it steps about
* 4 ns at a time, and inside such a step the kit flip-flops of the synchroniser flip at the input
* inverter's threshold, while a run with a 0.2 ns maximum step shows none.
vclock1 clock_source clock_step1 pulse(0 {vdd/16} {period/2+0*edge/16} {edge/16} {edge/16} {period/2-edge/16} {period})
vclock2 clock_step1 clock_step2 pulse(0 {vdd/16} {period/2+1*edge/16} {edge/16} {edge/16} {period/2-edge/16} {period})
vclock3 clock_step2 clock_step3 pulse(0 {vdd/16} {period/2+2*edge/16} {edge/16} {edge/16} {period/2-edge/16} {period})
vclock4 clock_step3 clock_step4 pulse(0 {vdd/16} {period/2+3*edge/16} {edge/16} {edge/16} {period/2-edge/16} {period})
vclock5 clock_step4 clock_step5 pulse(0 {vdd/16} {period/2+4*edge/16} {edge/16} {edge/16} {period/2-edge/16} {period})
vclock6 clock_step5 clock_step6 pulse(0 {vdd/16} {period/2+5*edge/16} {edge/16} {edge/16} {period/2-edge/16} {period})
vclock7 clock_step6 clock_step7 pulse(0 {vdd/16} {period/2+6*edge/16} {edge/16} {edge/16} {period/2-edge/16} {period})
vclock8 clock_step7 clock_step8 pulse(0 {vdd/16} {period/2+7*edge/16} {edge/16} {edge/16} {period/2-edge/16} {period})
vclock9 clock_step8 clock_step9 pulse(0 {vdd/16} {period/2+8*edge/16} {edge/16} {edge/16} {period/2-edge/16} {period})
vclock10 clock_step9 clock_step10 pulse(0 {vdd/16} {period/2+9*edge/16} {edge/16} {edge/16} {period/2-edge/16} {period})
vclock11 clock_step10 clock_step11 pulse(0 {vdd/16} {period/2+10*edge/16} {edge/16} {edge/16} {period/2-edge/16} {period})
vclock12 clock_step11 clock_step12 pulse(0 {vdd/16} {period/2+11*edge/16} {edge/16} {edge/16} {period/2-edge/16} {period})
vclock13 clock_step12 clock_step13 pulse(0 {vdd/16} {period/2+12*edge/16} {edge/16} {edge/16} {period/2-edge/16} {period})
vclock14 clock_step13 clock_step14 pulse(0 {vdd/16} {period/2+13*edge/16} {edge/16} {edge/16} {period/2-edge/16} {period})
vclock15 clock_step14 clock_step15 pulse(0 {vdd/16} {period/2+14*edge/16} {edge/16} {edge/16} {period/2-edge/16} {period})
vclock16 clock_step15 0 pulse(0 {vdd/16} {period/2+15*edge/16} {edge/16} {edge/16} {period/2-edge/16} {period})

.include clocks_loads.inc
.include clocks_body.inc
.end
