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

`doc/datasheet.rst` is the reference for an integrator: pins and timing, operating conditions, every row at every corner with its source, area, power, wake-up, noise, the model and the planted faults. Its table of rows is written from the values of one CI run by `python3 -m klover.results_table`. The binding rows below follow it, from the same run.

| run | command | commit |
|---|---|---|
| ci | `.ci/run` on a clean clone with an empty HOME and CI=true, signoff given cores 2 to 7 | 629905d |
| ci-8 | `.ci/run` on a clean clone with an empty HOME and CI=true, signoff given all eight cores of a 2.0 GHz machine; no ../shared lay beside the clone, so its lock check was N/A (`signoff lock` in the work tree passed) | 3e35aa4 |
| ci-21 | `.ci/run` on a clean clone beside ../shared with an empty HOME and CI=true, on all eight cores of a 2.0 GHz machine; ks_integrator1 SIGNOFF PASS, klover_sigma SIGNOFF FAIL on model_agreement at slow (0.01536), from a held shaping latch that changed state (`doc/notes/modulator_cpu.rst`) | 00874a2 |
| ci-22 | the same as ci-21; exit 0, both configurations SIGNOFF PASS (klover_sigma spec 57 of 57, faults 3 of 3) | b9de9d6 |
| ci-23 | the same as ci-21, with `make signoff` giving signoff nine cores; exit 0, both configurations SIGNOFF PASS, the same values.csv as ci-22 | 835d9ed |

| row (bench) | tt | slow | fast | limit | source |
|---|---|---|---|---|---|
| sndr (`model`) | 73.63 dB | 74.32 dB | 73.24 dB | at least 72 dB | model |
| noise (`noise`) | 25.78 uVrms | 22.78 uVrms | 29.5 uVrms | at most 40 uVrms | extracted, estimate |
| bitstream_mean (`modulator`) | 0.7461 | 0.7461 | 0.7461 | 0.73 to 0.77 | transistors |
| ota1_gain (`loop1`) |  | 80.41 dB |  | at least 60 dB | extracted |
| ota1_phase_margin (`loop1`) |  | 92.75 deg |  | at least 60 deg | extracted |
| supply_current (`modulator`) | 17.02 uA |  |  | at most 60 uA | transistors |
| powerdown_current (`powerdown`) |  |  | 0.01415 uA | at most 1 uA | transistors, 2 ns CLK edges (slower edges draw more) |
| wakeup (`wakeup`) | 296.8 us | 296.8 us | 281.1 us | at most 600 us | transistors |
| model_agreement (`agreement`) | 0.0006618 | 0.0005446 | 0.0007462 | at most 0.01 | transistors and model |
| function_typical (`modulator`) | 0.7461 |  |  | 0.73 to 0.77 | transistors |
| function_mismatch (`modulator`) | 0.7461 to 0.75 (3 mismatch samples) |  |  | 0.73 to 0.77 | transistors |
| loop1_stability (`loop1`) | 85.44 deg | 92.75 deg | 84.69 deg | at least 60 deg | extracted |
| loop1_cm_stability (`loop1`) | 85.17 deg | 86.2 deg | 84.53 deg | at least 45 deg | extracted |
| loop2_stability (`loop2`) | 86.86 deg | 100.3 deg | 86.04 deg | at least 60 deg | schematic |
| loop2_cm_stability (`loop2`) | 82.07 deg | 83.34 deg | 81.44 deg | at least 45 deg | schematic |
| bias_startup (`bias`) | 9.167 us | 11.12 us | 8.888 us | at most 100 us | schematic |
| logic_bench (`logic`) | 0 |  |  | at most 0 | Icarus |
| logic_reset (`logic`) | 0 |  |  | at most 0 | Icarus |
| flow_violations (`flow`) | 0 |  |  | at most 0 | OpenROAD |
| flow_setup_slow (`flow`) | 7759 ns |  |  | at least 0 ns | OpenROAD |
| flow_hold_slow (`flow`) | 1.381 ns |  |  | at least 0 ns | OpenROAD |
| flow_setup_fast (`flow`) | 7762 ns |  |  | at least 0 ns | OpenROAD |
| flow_hold_fast (`flow`) | 0.2271 ns |  |  | at least 0 ns | OpenROAD |
| sndr_stretch (`model`) | 73.63 dB | 74.32 dB | 73.24 dB | at least 76 dB, stretch | model |
| offset (`offset`) | 0.0636 to 3.619 (30 mismatch samples, every one) |  |  | at most 3 mV, stretch | transistors |

The transistor benches run on the extracted first integrator (capacitance only) and on the schematics of the other blocks, with junction areas and estimated wire loads. The noise figure is an estimate from .noise and computed kT/C, because ngspice has no periodic noise analysis and its devices are silent in transient. Both `klover_sigma.toml` and `ks_integrator1.toml` end in SIGNOFF PASS in the ci, ci-22 and ci-23 runs, and the four planted faults are caught. The offset row, a stretch row, is missed by 3 of its 30 samples (worst 3.62 mV).

![v1, v2 and BIT at tt](doc/modulator_tt.png)

The plot was written by `python3 -m klover.plot` from the tt record of the ci run: 48 fast cycles from the start of the averaging window.

## Layout

![ks_integrator1](doc/ks_integrator1_layout.png)

ks_integrator1 covers 32,700 um2 (signoff's `ks_integrator1.area_um2`), of which the capacitor array with its dummy ring takes about 13,150 um2. The decimator's placed cells cover 14,408 um2 at 45% utilisation (flow). The other blocks are not drawn and the macro is not placed, so its area is only estimated, at more than 0.065 mm2 (`doc/datasheet.rst`). `doc/notes/layout.rst` describes the floorplan and the matching.

## Decimator

ks_decimator (rtl/) averages each cycle-A and cycle-B bit pair and filters the pair means with a sinc3 by 128, giving 22-bit words at 500 Hz with VALID raised 385 fast cycles after the first pair that ends after its 40-cycle wake wait. Its self-checking Icarus bench (`logic`) runs around the real-number model with its ideal default parameters and finds every word equal to the exact sinc3 of its own pair means, 81.5 dB of SNDR on DATA against 75.9 dB on the pair means at -6 dBFS. The stock OpenROAD flow (`flow`) routes it on sky130hd with no DRC or antenna violation, and with 0.227 ns of hold slack at the kit's fastest view (ff_n40C_1v95) under the 5% derate. `rtl/README.md` gives its ports, timing and results.

## Simulation time

Almost all of CI's time goes to the three long transistor decks (modulator at three corners and three mismatch samples, agreement and wake-up at three corners). Each prints `timepoints_per_cycle`, its accepted timepoints after RST falls over the fast cycles after RST falls, and `.ci/run` prints every run's accepted timepoints and the CPU of its whole process tree.

| figure | value | run |
|---|---|---|
| modulator deck, timepoints a converting cycle | 361 at tt, 364 at slow, 357 at fast | ci |
| wake-up deck, timepoints a converting cycle | 376 at tt, 378 at slow, 368 at fast | ci |
| ci run, wall time on six cores | 4259 s (71 minutes) | ci |
| ci run, CPU of the process tree | 353.1 CPU-minutes | ci |
| ci-8 run, wall time on eight cores | 7229 s (120.5 minutes; spec 6466 s, faults 706 s) | ci-8 |
| ci-8 run, CPU of the process tree | 658.2 CPU-minutes | ci-8 |
| modulator deck, timepoints a converting cycle | 361.6 at tt, 365.6 at slow, 357.8 at fast | ci-22 |
| ci-22 run, wall time on eight cores | 7559 s (126 minutes; spec 6320 s, faults 1131 s) | ci-22 |
| ci-22 run, CPU of the process tree | 640.5 CPU-minutes | ci-22 |
| ci-23 run, wall time on eight cores | 6406 s (107 minutes; spec 5869 s, faults 415 s) | ci-23 |
| ci-23 run, CPU of the process tree | 751.7 CPU-minutes | ci-23 |
| clean-clone run pinned to two cores | stopped after 104 minutes with 16 of the 141 bench runs of `klover_sigma.toml` done (the model and noise benches, the modulator at three corners, the wake-up deck and two agreement runs); at least 177 minutes in all (353.1 CPU-minutes over two cores) | pinned |

The pinned run is `taskset -c 0,1 bash .ci/run` on a clean clone of b4e1c1f, whose circuits and decks are those of the ci commit, started before the ci run and stopped before it finished. The architecture asks for 150 timepoints a converting cycle and for CI within 120 minutes on two cores, and neither is met: the clock block that takes 50 ns CLK edges and gives a few nanoseconds of non-overlap separates the events of each clock edge, and at a looser step control its kit cells still lose state: the shaping latches are now NAND pairs with loaded state nodes and kept every held state at trtol 20 and 40 in 0.9 ms of the modulator deck at tt, but there RST fell one fast cycle early at trtol 20, and at trtol 40 the cycle flag (a kit latch) changed in the step in which P1 fell (`doc/notes/modulator_cpu.rst`). Both stand in `signoff/pending`. The ci-8 and ci-22 runs, on a slower machine, show that eight cores were not enough there either: signoff starts its runs in the order of the rows, one a core, so its nine runs of about 55 minutes (six of the modulator, three of the agreement bench) took two waves. The ci-8 run's values give the same results table as the ci run (`python3 -m klover.results_table` on its values.csv, compared with diff). `make signoff` now gives signoff one core more than `nproc` reports, so that all nine start in the first wave. The ci-23 run took 6406 s on the machine of ci-22 and gave the same values.csv, but that machine's speed moved between the two runs by about as much as the schedule gained (`doc/notes/modulator_cpu.rst`).

## Open items

`signoff/pending` lists every row, part and fault that is not met or not built, with its reason, and `.ci/run` prints it. No binding row stands in it. The datasheet's last section summarises it.

### Known issues

None stands open. The rule of the kit that signoff's DRC does not hold and that was reported on ks_integrator1, `ks_integrator1:drc:ks_integrator1/licon.15`, is met: `make layout-rules` finds no licon.15 or licon.8 marker (ci-22 run); the deck behind it is in `drc_poly_contact_rules` of `signoff/pending`. The model_agreement miss at slow of the ci-21 run (0.01536) came from a shaping latch of ks_clocks that changed its held state at a comparator decision; the shaping latches are now NAND pairs with 34 fF state nodes, and the ci-22 run gives 0.00054 there (`doc/notes/modulator_cpu.rst`).

## Pins

| pin | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | ±0.6 V differential full scale, common mode (VREFP + VREFN)/2 ± 50 mV, driven through up to 1 kΩ a side |
| VREFP, VREFN | analog in | 1.2 V and 0.6 V |
| CLK | in | 64 kHz, 50% duty, edges of 1 to 50 ns (10 to 90%); for slow edges in simulation see the datasheet's CLK pin |
| PD | in | power-down, active high, asynchronous; must be high while VDD ramps |
| BIT | out | bitstream, 1 for positive, valid from 50 ns after each rising CLK edge |
| CYCLE_A | out | high during the first fast cycle of each slow cycle; a decimator averages each cycle-A and cycle-B bit pair |

A bit mean of 0.5 + x / 1.2 V is expected for a DC input x. The raw bitstream is only first-order shaped, because the first integrator corrects the mean of each bit pair and not the order within it, so a decimator must average the pairs that CYCLE_A marks before its sinc filter.

## Use

    make sim          # the whole modulator at tt: prints its figures and writes build/modulator_tt.png
    make wakeup       # the wakeup bench at tt and the plot doc/wakeup_tt.png
    make check        # unit tests, the layout rules below, then signoff run on each configuration in signoff/
    make layout       # draws ks_integrator1 into build/layout/ks_integrator1.gds
    make layout-rules # licon.8 and licon.15 of the kit's full KLayout deck on the drawn ks_integrator1
    make picture      # the layout plot doc/ks_integrator1_layout.png
    make crossings    # the shortest bench of each block at the corner crossings, written to doc/crossings.rst
    make logic        # the decimator's self-checking Icarus bench, in build/logic
    make flow         # the decimator through the stock OpenROAD flow on sky130hd, in build/flow
    make model-parameters  # the model bench at tt and fast, its parameter sets copied to doc/
    make model-runs   # long model runs on doc/model_parameters_fast.json, written to doc/model_runs.rst

Each of these targets installs the Python packages that it needs (`requirements.txt`). The project also needs ngspice, KLayout, Magic and netgen, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` with its Yosys and OpenROAD, the sky130A PDK under `$PDK_ROOT` and `signoff`, the sign-off command of this machine. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failed item stands in `signoff/pending`. signoff checks a drawn cell with the kit's manufacturing KLayout deck (sky130A_mr.drc) and Magic's rules, and neither holds a poly contact to licon.8 (poly enclosure, 0.05 um) or licon.15 (npc enclosure, 0.1 um; the manufacturing deck has an npc rule only inside areaid:core); `make layout-rules` runs a copy of the kit's full deck (sky130A.lydrc), written outside the project with only its front-end rules on, and fails on any marker of those two rules. Its other front-end rules are not judged (`signoff/pending`, `drc_poly_contact_rules`). `make check` gives `signoff run` one core more than `nproc` reports (`SIGNOFF_CORES` sets another count), so that its long runs start together. `make coefficients` reruns the loop-coefficient script. `make crossings` is never run by CI, because its configuration (`crossings/klover_sigma_crossings.toml`) lies outside signoff/. It runs two benches at a time and writes doc/crossings.rst even when a run fails, and it exits non-zero when a value is missing.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file: ks_bias, ks_ota1, ks_integrator1, ks_ota2, ks_integrator2, ks_comparator, ks_clocks and the top level ks_modulator |
| benches/ | ngspice decks run by signoff at each corner |
| klover/ | measurement code (bit means, wake-up strobes, noise terms, SNDR), the command benches (noise, referral, model, agreement, logic, flow), the model's runner, the coefficient script and the poly-contact rules that signoff's DRC does not run |
| layout/ | the klayout.db script that draws ks_integrator1, and its plot script |
| signoff/ | the configurations, the locked limits and the list of open items |
| crossings/ | the configuration of the corner crossings, which includes signoff/klover_sigma.toml |
| rtl/ | the sinc3 decimator ks_decimator and its description |
| model/ | the real-number SystemVerilog model of the modulator and its Icarus top |
| tb/ | the decimator's testbench |
| flow/ | the decimator's OpenROAD flow configuration, its constraints and the timing report script |
| tests/ | unit tests, planted faults and test cases |
| doc/ | datasheet, design review table, design notes, the generated corner-crossing and model-run tables and their plots |
