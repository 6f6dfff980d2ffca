# Klover-Sigma

Klover-Sigma is a hard analog macro for a wearable ECG chip on SKY130 (sky130A). It is a second-order, fully differential, switched-capacitor sigma-delta modulator that converts a ±0.6 V differential input over a 250 Hz band into a one-bit stream at 64 kHz. It is multirate: the first integrator samples the input at 32 kHz and sets the noise, while the second integrator and the comparator run at the 64 kHz clock. The fast bitstream returns to the first integrator through two half-size DAC capacitors, one charged with each bit of a slow cycle, with first-order mismatch shaping of the pair. A power-down pin stops the bias and the clocks, and a wake counter brings the loop back from a zero state with every common mode in place.

```
          INP/INN ──► [ integrator 1, 32 kHz ] ──v1──► [ integrator 2, 64 kHz ] ──v2──► [ StrongARM + SR ] ──► BIT
      VREFP/VREFN ──►  Cs1 1 pF, Cint1 2 pF             Cs2, Cdac2, Cint2                                │
                       DAC caps A, B 0.5 pF ◄───── shaped A/B assignment ◄───────────────────────────────┘
              CLK ──► [ clocks: PD synchroniser, wake counter, cycle flag, non-overlap phases, A/B toggle ] ──► switches, CYCLE_A
               PD ──► [ bias: beta multiplier, start-up, VCMI 0.2 V, VCM divider ] ──► OTA currents
```

Every analog block is a hand-written SPICE subcircuit on the PDK's devices, and the clock block is built from sky130_fd_sc_hd cells. The figures below are from the schematics with junction areas and estimated wire loads. No block is drawn yet.

## Results

| figure | value | limit | corner | source and run |
|---|---|---|---|---|
| bitstream mean, +0.3 V DC (ideal 0.75) | see below | 0.73 to 0.77 | tt | schematic, `modulator` bench |

The table is filled from the last whole sign-off run; see [Figures and runs](#figures-and-runs).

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

    make sim      # the whole modulator at tt: prints its figures and writes build/modulator_tt.png
    make check    # unit tests, then signoff run on each configuration in signoff/

Both targets install the Python packages they need (`requirements.txt`). The project also needs ngspice, the sky130A PDK under `$PDK_ROOT` and `signoff`, the sign-off command of this machine. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failed item stands in `signoff/pending`. `make coefficients` reruns the loop-coefficient script.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file: ks_bias, ks_ota1, ks_integrator1, ks_ota2, ks_integrator2, ks_comparator, ks_clocks and the top level ks_modulator |
| benches/ | ngspice decks run by signoff at each corner |
| klover/ | measurement code (bit means, wake-up strobes, noise terms) and the coefficient script |
| signoff/ | the configuration, the locked limits and the list of open items |
| tests/ | unit tests, planted faults and test cases |
| doc/ | design review table and design notes |
