# Klover-Sigma

Klover-Sigma is a hard analog macro for a wearable ECG chip on SKY130 (sky130A). It is a second-order, fully differential, switched-capacitor sigma-delta modulator that converts a ±0.6 V differential input over a 250 Hz band into a one-bit stream at 64 kHz. It is multirate: the first integrator samples the input at 32 kHz and sets the noise, while the second integrator and the comparator run at the 64 kHz clock. The fast bitstream returns to the first integrator through two half-size DAC capacitors charged on alternate fast cycles, with first-order mismatch shaping of the pair. A power-down pin stops the bias and the clocks, and a wake counter brings the loop back from a zero state with every common mode in place.

```
          INP/INN ──► [ integrator 1, 32 kHz ] ──v1──► [ integrator 2, 64 kHz ] ──v2──► [ StrongARM + SR ] ──► BIT
      VREFP/VREFN ──►  Cs1 1 pF, Cint1 2.5 pF           Cs2 : Cdac2 : Cint2 = 4 : 2 : 8                  │
                       DAC caps A, B 0.5 pF ◄───── shaped A/B assignment ◄───────────────────────────────┘
              CLK ──► [ clocks: PD synchroniser, wake counter, cycle flags, non-overlap phases, A/B toggle ] ──► switches, CYCLE_A
               PD ──► [ bias: beta multiplier, start-up, VCMI 0.2 V, VCM divider ] ──► OTA reference currents
```

The loop gain is g = a1 a2 / b2 = 0.4 x 0.5 / 0.25 = 0.8, chosen by `make coefficients` for 75.8 dB of ideal SQNR on pair means at -6 dBFS. Every analog block is a hand-written SPICE subcircuit on the PDK's devices, and the clock block is built from sky130_fd_sc_hd cells. The first integrator (OTA1, its CMFB, the switches and a common-centroid array of 48 unit MIM capacitors with a ring of dummies) is drawn by `layout/ks_integrator1.py`, and every bench that holds it simulates its extracted netlist.

## Results

`doc/datasheet.rst` is the reference for an integrator: pins and timing, operating conditions, every row with its source, area, power, wake-up, noise, the model and the planted faults. The table below follows it, and its figures come from these runs:

| run | command | commit |
|---|---|---|
| ci | `.ci/run` on a clean clone with an empty HOME (`signoff run` on both configurations) | e72f87c |
| referral | `signoff sim signoff/klover_sigma.toml BENCH` for the noise, referral and model benches at tt, slow and fast, pinned to two cores | 090b2cc |
| agreement | `signoff sim signoff/klover_sigma.toml agreement` at slow and fast; at tt the record of the same command on a tree whose decks and model equal 090b2cc, worked out by the functions of 090b2cc | 090b2cc |

The transistor benches run on the extracted first integrator (capacitance only) and the schematics of the other blocks, with junction areas and estimated wire loads, and the circuits are the same at all three commits. The margin is the distance to the limit at the worst corner that the row judges.

| figure (bench) | tt | slow | fast | limit | margin | source |
|---|---|---|---|---|---|---|
| SNDR at -6 dBFS, 70 Hz, 1 to 250 Hz (`model`) | 73.80 dB | 74.27 dB | 73.27 dB | at least 72 dB | 1.27 dB | model, 090b2cc |
| the same against the stretch row | 73.80 dB | 74.27 dB | 73.27 dB | at least 76 dB | missed by 2.73 dB | model, 090b2cc |
| bit mean, model against transistors, three DC inputs (`agreement`) | 0.00063 | 0.00055 | 0.00074 | at most 0.01 | 0.0093 | transistors and model, e72f87c |
| loop dynamics, model against transistors (`agreement`, project row) | 0.0245 | 0.0113 | 0.0365 | at most 0.11 | 0.074 | transistors and model, 090b2cc |
| bitstream mean, +0.3 V DC (`modulator`) | 0.746 | 0.746 | 0.746 | 0.73 to 0.77 | 0.016 | transistors, e72f87c |
| the same, corrected for the state of integrator 1 | 0.7497 | 0.7497 | 0.7496 | | | transistors, e72f87c |
| bitstream mean, 3 mismatch samples at tt (`modulator`) | 0.746 to 0.754 | | | 0.73 to 0.77 | 0.016 | transistors, e72f87c |
| supply current while converting (`modulator`) | 17.0 uA | 12.6 uA | 23.2 uA | at most 60 uA at tt | 43.0 uA | transistors, e72f87c |
| power-down current, clock running (`powerdown`) | | | 0.014 uA | at most 1 uA at fast | 0.986 uA | transistors, e72f87c |
| wake-up to both output common modes within 10 mV (`wakeup`) | 312 us | 297 us | 297 us | at most 600 us | 288 us | transistors, e72f87c |
| in-band input noise, 1 to 250 Hz, estimate (`noise`) | 25.8 uVrms | 22.8 uVrms | 29.5 uVrms | at most 40 uVrms | 10.5 uVrms | extracted, 090b2cc |
| SNDR budget at -6 dBFS, estimate (`noise`, project row) | 73.84 dB | 74.20 dB | 73.39 dB | at least 73.0 dB | 0.39 dB | extracted, 090b2cc |
| OTA1 noise referral, source in series over computed factor (`referral`, project row) | 0.9995 | 0.9985 | 0.9993 | 0.95 to 1.05 | 0.049 | extracted, 090b2cc |
| OTA1 DC gain in integration-phase feedback (`loop1`) | 80.3 dB | 80.4 dB | 78.9 dB | at least 60 dB at slow | 20.4 dB | extracted, e72f87c |
| OTA1 loop phase margin (`loop1`) | 85.4 deg | 92.8 deg | 84.7 deg | at least 60 deg | 24.7 deg | extracted, e72f87c |
| integrator 1 CMFB phase margin (`loop1`) | 85.2 deg | 86.2 deg | 84.5 deg | at least 45 deg | 39.5 deg | extracted, e72f87c |
| OTA2 loop phase margin (`loop2`) | 86.9 deg | 99.3 deg | 86.0 deg | at least 60 deg | 26.0 deg | schematic, e72f87c |
| integrator 2 CMFB phase margin (`loop2`) | 84.3 deg | 85.6 deg | 83.6 deg | at least 45 deg | 38.6 deg | schematic, e72f87c |
| bias start-up, PD release or supply ramp (`bias`) | 9.2 us | 11.1 us | 8.9 us | at most 100 us | 88.9 us | schematic, e72f87c |
| OTA1 smallest output branch current, 30 seeds at fast (`headroom`) | | | 1.233 uA | at least 0.5 uA | 0.733 uA | schematic, e72f87c |
| DAC cap A against B, three sigma of 30 seeds at tt (`dac_match`) | 0.094% | | | at most 0.54% | 0.446% | extracted, e72f87c |
| DAC slot error (`slot_error`) | 0.00001% | 0.00001% | 0.00006% | at most 0.02% | 0.0199% | extracted, e72f87c |
| input offset, worst of 30 mismatch samples at tt (`offset`, stretch) | 2.93 mV | | | at most 3 mV | 0.07 mV | transistors, e72f87c |
| decimator bench failures and unknown outputs after reset (`logic`) | 0 and 0 | | | 0 | 0 | Icarus, e72f87c |
| routing DRC and antenna violations of the decimator (`flow`) | 0 | | | 0 | 0 | OpenROAD, e72f87c |
| worst hold slack of the decimator, 5% derate (`flow`) | | 0.216 ns | 0.178 ns | at least 0 | 0.178 ns | OpenROAD, e72f87c |

The flow's slow and fast columns are the Liberty views ss_n40C_1v60 and ff_100C_1v95. The datasheet also gives every project row, the model's parameters and non-idealities, and the planted faults.

The drawn integrator's own configuration (`signoff/ks_integrator1.toml`) ends in SIGNOFF PASS in the ci run: DRC is clean in the kit's KLayout deck and in Magic, netgen matches the layout, the planted layout fault is caught by LVS, and its phase margin row is met on the extracted netlist at tt, slow and fast. `klover_sigma.toml` ends in SIGNOFF OPEN, where every failed item stands in `signoff/pending`. The other project rows (summing-node common modes, clock timing, comparator decisions, switch settling, headroom) are all met; `build/signoff/klover_sigma/spec/table.md` lists them.

The noise figure is an estimate from .noise and computed kT/C in three terms (switch kT/C over both phases, the OTA's wideband noise sampled at the end of each integration, and its in-band noise); at fast they are 26.6, 8.7 and 9.4 uVrms. The OTA terms are referred to the input by (Cs1 + 2 Cdac + C_top) / Cs1, 2.10 to 2.13 with the drawn top plates, which the referral bench confirms within 0.2%. ngspice has no periodic noise analysis, and its devices are silent in transient. The SNDR budget power-sums that estimate with the ideal SQNR of the netlist's loop gain. The model's figure stands beside it and adds finite gain, settling, clipping, shaped DAC mismatch, integrator 2 and the comparator offset.

![v1, v2 and BIT at tt](doc/modulator_tt.png)

The plot was written by `python3 -m klover.plot` from the tt record of the ci run: 48 fast cycles from the start of the averaging window.

## Layout

![ks_integrator1](doc/ks_integrator1_layout.png)

ks_integrator1 covers 32,700 um2 (signoff's `ks_integrator1.area_um2`), of which the capacitor array with its dummy ring takes about 13,150 um2. The decimator's placed cells cover 14,408 um2 at 45% utilisation (flow). The other blocks are not drawn and the macro is not placed, so its area is only estimated, at more than 0.065 mm2 (`doc/datasheet.rst`). `doc/notes/layout.rst` describes the floorplan and the matching.

## Decimator

ks_decimator (rtl/) averages each cycle-A and cycle-B bit pair and filters the pair means with a sinc3 by 128, giving 22-bit words at 500 Hz with VALID raised 385 fast cycles after the first pair that ends after its 40-cycle wake wait. Its self-checking Icarus bench (`logic`) runs around the real-number model with its ideal default parameters and finds every word equal to the exact sinc3 of its own pair means, 81.5 dB of SNDR on DATA against 75.9 dB on the pair means at -6 dBFS. The stock OpenROAD flow (`flow`) routes it on sky130hd with no DRC or antenna violation, and with 0.18 ns of hold slack at fast and 0.22 ns at slow under the 5% derate. `rtl/README.md` gives its ports, timing and results.

## Simulation time

The CI run above (clean clone of e72f87c) took 50 minutes of wall time and 261 CPU-minutes of ngspice on 8 cores, while model runs and single benches of this release were running beside it on the same machine, which raised every CPU time. Its six modulator runs took 1020 to 1630 CPU-s each, its three wake-up runs 472 to 567 CPU-s, the agreement bench 1157 to 1407 CPU-s a corner (each within the modulator run of its corner), the model bench 310 to 327 CPU-s a corner, and the toggle fault 201 to 221 CPU-s a corner. Run alone side by side at tt on one machine, the modulator deck took 999 CPU-s against 833 CPU-s for the deck of commit e1dd74d, about 1.27 times its CPU per converting cycle, where the second review asked for half. A second clean-clone run, of 1dbd742 (documents and the command benches' environment reading changed), with nothing else on the machine, gave the same figures in 38 minutes of wall time and 189 CPU-minutes of ngspice, with modulator runs of 889 to 1165 CPU-s and agreement runs of 870 to 992 CPU-s. On two cores of this speed that is about 95 minutes of ngspice alone, so a machine 1.3 times slower, or three times slower as machines here have been, would miss CI's 120 minutes. `doc/notes/modulator_cpu.rst` records the three attempts, and the target stands in `signoff/pending`.

## Open items

`signoff/pending` lists every row and part that is not met, with its reason: the SNDR stretch row, which the model misses, and the architecture targets that the design misses (OTA1 output swing, modulator CPU, integrator 1 area). No binding row stands in it. `.ci/run` prints the list and the CPU time and accepted timepoints of every ngspice run.

## Pins

| pin | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | ±0.6 V differential full scale, common mode (VREFP + VREFN)/2 ± 50 mV, driven through up to 1 kΩ a side |
| VREFP, VREFN | analog in | 1.2 V and 0.6 V |
| CLK | in | 64 kHz, 50% duty, edges of 1 to 50 ns (10 to 90%) |
| PD | in | power-down, active high, asynchronous; must be high while VDD ramps |
| BIT | out | bitstream, 1 for positive, valid from 50 ns after each rising CLK edge |
| CYCLE_A | out | high during the first fast cycle of each slow cycle; a decimator averages each cycle-A and cycle-B bit pair |

A bit mean of 0.5 + x / 1.2 V is expected for a DC input x. The raw bitstream is only first-order shaped, because the first integrator corrects the mean of each bit pair and not the order within it, so a decimator must average the pairs that CYCLE_A marks before its sinc filter.

## Use

    make sim          # the whole modulator at tt: prints its figures and writes build/modulator_tt.png
    make wakeup       # the wakeup bench at tt and the plot doc/wakeup_tt.png
    make check        # unit tests, then signoff run on each configuration in signoff/
    make layout       # draws ks_integrator1 into build/layout/ks_integrator1.gds
    make picture      # the layout plot doc/ks_integrator1_layout.png
    make crossings    # the shortest bench of each block at the corner crossings, written to doc/crossings.rst
    make logic        # the decimator's self-checking Icarus bench, in build/logic
    make flow         # the decimator through the stock OpenROAD flow on sky130hd, in build/flow
    make model-parameters  # the model bench at tt and fast, its parameter sets copied to doc/
    make model-runs   # long model runs on doc/model_parameters_fast.json, written to doc/model_runs.rst

Each of these targets installs the Python packages that it needs (`requirements.txt`). The project also needs ngspice, KLayout, Magic and netgen, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` with its Yosys and OpenROAD, the sky130A PDK under `$PDK_ROOT` and `signoff`, the sign-off command of this machine. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failed item stands in `signoff/pending`. `make coefficients` reruns the loop-coefficient script. `make crossings` is never run by CI, because its configuration (`crossings/klover_sigma_crossings.toml`) lies outside signoff/. It runs two benches at a time and writes doc/crossings.rst even when a run fails, and it exits non-zero when a value is missing.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file: ks_bias, ks_ota1, ks_integrator1, ks_ota2, ks_integrator2, ks_comparator, ks_clocks and the top level ks_modulator |
| benches/ | ngspice decks run by signoff at each corner |
| klover/ | measurement code (bit means, wake-up strobes, noise terms, SNDR), the command benches (noise, referral, model, agreement, logic, flow), the model's runner and the coefficient script |
| layout/ | the klayout.db script that draws ks_integrator1, and its plot script |
| signoff/ | the configurations, the locked limits and the list of open items |
| crossings/ | the configuration of the corner crossings, which includes signoff/klover_sigma.toml |
| rtl/ | the sinc3 decimator ks_decimator and its description |
| model/ | the real-number SystemVerilog model of the modulator and its Icarus top |
| tb/ | the decimator's testbench |
| flow/ | the decimator's OpenROAD flow configuration, its constraints and the timing report script |
| tests/ | unit tests, planted faults and test cases |
| doc/ | datasheet, design review table, design notes, the generated corner-crossing and model-run tables and their plots |
