.subckt ks_modulator VDD VSS INP INN VREFP VREFN CLK PD BIT CYCLE_A

xbias VDD VSS PD VREFP VREFN VCM VCMI IB1 IB2 ks_bias

xint1 VDD VSS INP INN VREFP VREFN VCM VCMI IB1 V1P V1N
+ S1 S1B S1E I1 I1B I1E DAP DAPB DAN DANB DBP DBPB DBN DBNB P1 P1B P2 P2B RST RSTB ks_integrator1

xint2 VDD VSS V1P V1N VREFP VREFN VCM VCMI IB2 V2P V2N
+ P1 P1B P1E P2 P2B P2E D2P D2PB D2N D2NB RST RSTB ks_integrator2

xcmp VDD VSS V2P V2N CMP RSTB Y YB ks_comparator

xclocks VDD VSS CLK PD Y YB RST RSTB P1 P1B P1E P2 P2B P2E CMP S1 S1B S1E I1 I1B I1E
+ DAP DAPB DAN DANB DBP DBPB DBN DBNB D2P D2PB D2N D2NB BIT CYCLE_A ks_clocks

.ends
