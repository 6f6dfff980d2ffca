# Klover-Sigma

Klover-Sigma is a hard analog macro for a wearable ECG chip on SKY130 (sky130A). It is a second-order, fully differential, switched-capacitor sigma-delta modulator that converts a ±0.6 V differential input over a 250 Hz band into a one-bit stream at 64 kHz. It is multirate: the first integrator samples the input at 32 kHz and sets the noise, while the second integrator and the comparator run at the 64 kHz clock. The fast bitstream returns to the first integrator through two half-size DAC capacitors, one charged with each bit of a slow cycle, with first-order mismatch shaping of the pair. A power-down pin stops the bias and the clocks, and a wake counter brings the loop back from a zero state with every common mode in place.

```
          INP/INN ──► [ integrator 1, 32 kHz ] ──v1──► [ integrator 2, 64 kHz ] ──v2──► [ StrongARM + SR ] ──► BIT
      VREFP/VREFN ──►  Cs1 1 pF, Cint1 2 pF             Cs2, Cdac2, Cint2                                │
                       DAC caps A, B 0.5 pF ◄───── shaped A/B assignment ◄───────────────────────────────┘
              CLK ──► [ clocks: PD synchroniser, wake counter, cycle flag, non-overlap phases, A/B toggle ] ──► switches, CYCLE_A
               PD ──► [ bias: beta multiplier, start-up, VCMI 0.2 V, VCM divider ] ──► OTA currents
```

Every analog block is a hand-written SPICE subcircuit on the PDK's devices, and the clock block is built from sky130_fd_sc_hd cells.

## Results

Every figure below is from the schematics (with junction areas and estimated wire loads), simulated by `signoff run signoff/klover_sigma.toml` on a clean clone of commit 2cf17f4. No block is drawn or extracted yet, so the rows that the specification holds on the extracted layout are judged here on the schematic.

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| bitstream mean, +0.3 V DC (`modulator`) | 0.750 | 0.750 | 0.750 | 0.73 to 0.77 |
| bitstream mean, 3 mismatch samples at tt (`modulator`) | 0.746 to 0.750 | | | 0.73 to 0.77 |
| supply current while converting (`modulator`) | 10.7 uA | | | at most 60 uA at tt |
| power-down current, clock running (`powerdown`) | | | 0.011 uA | at most 1 uA at fast |
| wake-up to both output common modes within 10 mV (`wakeup`) | 312 us | 31 us | 359 us | at most 600 us |
| in-band input noise, 1 to 250 Hz, estimate (`noise`) | 29.9 uVrms | 26.8 uVrms | 34.2 uVrms | at most 40 uVrms |
| OTA1 DC gain in integration-phase feedback (`loop1`) | 89.4 dB | 88.7 dB | | at least 60 dB at slow |
| OTA1 loop phase margin (`loop1`) | 83.5 deg | 98.8 deg | 81.5 deg | at least 60 deg |
| integrator 1 CMFB phase margin (`loop1`) | 85.2 deg | 86.5 deg | 84.4 deg | at least 45 deg |
| OTA2 loop phase margin (`loop2`) | 86.3 deg | 97.1 deg | 85.2 deg | at least 60 deg |
| integrator 2 CMFB phase margin (`loop2`) | 84.5 deg | 86.1 deg | 83.7 deg | at least 45 deg |
| bias start-up, PD release or supply ramp (`bias`) | 9.3 us | 11.3 us | 8.9 us | at most 100 us |
| input offset, worst of 30 mismatch samples at tt (`offset`, stretch) | 2.54 mV | | | at most 3 mV |
| SNDR at -6 dBFS (model) | not built | | | at least 72 dB |

The noise figure is an estimate from .noise and computed kT/C in three terms (switch kT/C over both phases, the OTA's wideband noise sampled at the end of each integration, and its in-band noise); at fast they are 26.6, 18.1 and 11.8 uVrms. ngspice has no periodic noise analysis, and its devices are silent in transient.

![v1, v2 and BIT at tt](doc/modulator_tt.png)

The plot was written by `python3 -m klover.plot` (the last step of `make sim`) from the tt record of the same run: 48 fast cycles from the start of the averaging window.

## Open items

`signoff/pending` lists every row and part that is not built or not met, with its reason: the real-number model and its SNDR and agreement rows, the sinc3 decimator with its logic bench and OpenROAD flow, the drawn ks_integrator1, and the planted faults that need those parts. `.ci/run` prints the list and the CPU time of every ngspice run. The run of 2cf17f4 took 17 minutes of wall time and 105 CPU-minutes on 8 cores, and the run of e4d1ec8 13.5 minutes and 78 CPU-minutes with the same figures. The six transistor-level modulator runs took 14 to 15 and 10.4 to 11.8 CPU-minutes each in those two runs.

## Pins

| pin | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | ±0.6 V differential full scale, common mode (VREFP + VREFN)/2 ± 50 mV, driven through up to 1 kΩ a side |
| VREFP, VREFN | analog in | 1.2 V and 0.6 V |
| CLK | in | 64 kHz, 50% duty |
| PD | in | power-down, active high, asynchronous; must be high while VDD ramps |
| BIT | out | bitstream, 1 for positive, valid from 50 ns after each rising CLK edge |
| CYCLE_A | out | high during the first fast cycle of each slow cycle; a decimator averages each cycle-A and cycle-B bit pair |

A bit mean of 0.5 + x / 1.2 V is expected for a DC input x. The raw bitstream is only first-order shaped, because the first integrator corrects the mean of each bit pair and not the order within it, so a decimator must average the pairs that CYCLE_A marks before its sinc filter.

## Use

    make sim          # the whole modulator at tt: prints its figures and writes build/modulator_tt.png
    make check        # unit tests, then signoff run on each configuration in signoff/
    make crossings    # the shortest bench of each block at the corner crossings, written to doc/crossings.rst

Each of these targets installs the Python packages that it needs (`requirements.txt`). The project also needs ngspice, the sky130A PDK under `$PDK_ROOT` and `signoff`, the sign-off command of this machine. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failed item stands in `signoff/pending`. `make coefficients` reruns the loop-coefficient script. `make crossings` is never run by CI, because its configuration (`crossings/klover_sigma_crossings.toml`) lies outside signoff/. It runs two benches at a time and writes doc/crossings.rst even when a run fails, and it exits non-zero when a value is missing.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file: ks_bias, ks_ota1, ks_integrator1, ks_ota2, ks_integrator2, ks_comparator, ks_clocks and the top level ks_modulator |
| benches/ | ngspice decks run by signoff at each corner |
| klover/ | measurement code (bit means, wake-up strobes, noise terms) and the coefficient script |
| signoff/ | the configuration, the locked limits and the list of open items |
| crossings/ | the configuration of the corner crossings, which includes signoff/klover_sigma.toml |
| tests/ | unit tests, planted faults and test cases |
| doc/ | design review table, design notes and the generated corner-crossing table |
