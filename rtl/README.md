# ks_decimator

ks_decimator turns the modulator's bitstream into 22-bit two's complement words at 500 Hz. Each slow cycle's cycle-A bit and the cycle-B bit after it are replaced by their mean (-1, 0 or +1, with a 1 bit weighted +1), which is held for both fast cycles of the next pair. A sinc3 filter by 128 at the fast rate follows, with three integrators and three combs of 23 bits that wrap around. The gain is 128^3 = 2^21, so an all-ones stream gives +2^21 and the output stage saturates it to 2^21 - 1. DATA is never wrapped.

BIT and CYCLE_A are sampled on the falling edge of CLK, which leaves about 7.76 us of setup after their latest change (50 ns after the rising edge) and 7.81 us of hold. Everything after those two registers runs on the rising edge. PD clears every register at once through a two-stage reset synchroniser, whose release is synchronous to CLK.

## Ports

| port | direction | width | use |
|---|---|---|---|
| CLK | in | 1 | the modulator's 64 kHz clock |
| PD | in | 1 | power-down, active high, asynchronous reset |
| BIT | in | 1 | bitstream, 1 for +1 |
| CYCLE_A | in | 1 | high during cycle A; a pair is a cycle-A bit and the cycle-B bit after it |
| DATA | out | 22 | two's complement, full scale ±2^21 for ±0.6 V, 0 until the first valid word |
| VALID | out | 1 | high from the first flushed word until PD rises |
| READY | out | 1 | high for one CLK cycle with each new word, from the first valid word on |

## Timing

Edges are the rising CLK edges after PD falls, counted from 1.

| event | edge |
|---|---|
| reset synchroniser releases | 2 |
| 40-cycle wake wait ends | 42 |
| filter starts (E0) | first edge from 43 on that ends a cycle B after a cycle A |
| VALID rises, first word and READY | E0 + 385 |
| later words | every 128 edges |

Before E0 the integrators and combs are held at zero, so the first three words hold the flush and are not given out. The modulator model starts cycle A on odd edges, so E0 is 43 and VALID rises on edge 428, 6.69 ms after PD falls. Cycle A on even edges gives edge 429. When PD rises, VALID, READY and DATA fall within the reset path's delay.

The word registered on edge e is the sinc3 of the 191 pairs whose cycle-A bits lie in cycles e - 387 to e - 7, so the last bit of a word is in DATA 5.5 fast cycles after it is sampled. The decimation phase follows the pairs: every word covers whole pairs, and the pairing follows CYCLE_A, not a count of its own.

## Registers

| register | bits | clock | use |
|---|---|---|---|
| release_sync | 2 | rising | reset synchroniser |
| bit_sample, cycle_a_sample | 2 | falling | BIT and CYCLE_A in mid-cycle |
| wake_count | 6 | rising | 40-cycle wake wait |
| a_bit, a_seen, pair_mean | 4 | rising | pair mean |
| running, phase | 8 | rising | filter start and decimation phase |
| integrator1 to integrator3 | 3 x 23 | rising | integrators |
| delay1 to delay3 | 3 x 23 | rising | comb delays, loaded once a word |
| words_taken | 2 | rising | flush count |
| DATA, VALID, READY | 24 | rising | outputs |

## Logic bench

`make logic` (or `python3 -m klover.logic [folder]`) compiles tb/ks_decimator_tb.sv with Icarus, runs the cases of tests/cases/logic_cases.txt and compares every word with the exact sinc3 of its own pair means, computed in Python from the recorded bits and CYCLE_A. The bench runs around model/ks_modulator_model.sv with its default parameters, which give the ideal loop (a1 = 0.4, a2 = 0.5, b2 = 0.25) with no noise or circuit effect. `--model FILE` runs it around another file that holds module ks_modulator_model.

| case | source | checked |
|---|---|---|
| dc_minus_0v45 to dc_plus_0v3 | modulator at -0.45, -0.15, +0.05 and +0.3 V | DATA within 43,008 of 2^21 x / 0.6 V |
| full_scale_ones, full_scale_zeros | constant bits | DATA exactly 2^21 - 1 and -2^21 |
| pair_mean_a1_b0 | A = 1, B = 0 | DATA exactly 0 |
| pair_mean_random_odd, _even, _late | random A bits, B = not A, cycle A first on edge 19, 20 or 61 | DATA exactly 0, which fails if the pairs are not taken on CYCLE_A |
| sine_70hz_minus_6dbfs | modulator, 0.3 V peak at 70 Hz, 1004 words | SNDR of DATA within 1 dB of the exact sinc3 of the same pair means |

In every case VALID must be low until its edge in the table above and high after it, READY must come exactly every 128 cycles from then on, and VALID, READY and DATA must be 0 within 1 ns of PD rising. Every output bit is checked for x and z at each falling edge, with PD high from power-up and after each release (reset_unknowns).

Any sinc3-weighted mean of the pair means differs from the input by the weighted first difference of integrator 1's state divided by a1. The DC tolerance is therefore the peak pair weight (2 x 12,288 counts) over a1 times the span of u1, for which 0.7 is taken (the ideal loop spans at most 0.63 at these inputs). It catches a factor of 2 and a sign error at every input, and the exact comparison catches any smaller difference.

| figure | value |
|---|---|
| failures | 0 |
| reset_unknowns | 0 |
| words compared with the exact sinc3 | 1066, all equal |
| SNDR of DATA, 1 to 250 Hz | 81.5 dB |
| SNDR of the exact sinc3 of the same pair means | 81.5 dB |
| SNDR of the pair means at 32 kHz, 1 to 250 Hz | 75.9 dB |

DATA scores about 5.6 dB above the pair means because the sinc3 droop removes part of the shaped noise near 250 Hz, so DATA is judged against the ideal filter of the same bits. The run takes about 5 s. The planted fault tests/faults/pairs_on_wrong_cycle_a_level.patch pairs each cycle-B bit with the next cycle-A bit, and the bench then reports 3189 failures.

## Flow

flow/run.sh runs the PDK's stock OpenROAD-flow-scripts on sky130hd with flow/config.mk and flow/ks_decimator.sdc, in a build folder given as its argument. `python3 -m klover.flow [folder]` empties folder/flow, runs the script there and then runs flow/report.tcl once for each corner, which reads the final database, its extracted SPEF and the SDC with that corner's Liberty file alone. `make flow` does the same in build/flow.

| setting | value |
|---|---|
| clock | CLK, 15.625 us, propagated |
| BIT and CYCLE_A | 0 to 50 ns after the rising edge |
| PD | false path, it reaches only the reset synchroniser |
| outputs | 100 ns before the next rising edge, 20 fF |
| derate | 0.95 early, 1.05 late |
| corners | slow ss_n40C_1v28 (setup), fast ff_n40C_1v95 (hold) |
| synthesis | SYNTH_ARGS = -noabc, slang front end |
| seed and hold margin | OR_SEED = 7, HOLD_SLACK_MARGIN = 0.1 ns |
| cores | NUM_CORES from the environment, 2 by default |

| figure | slow | fast |
|---|---|---|
| routing DRC and antenna violations | 0 | |
| worst setup slack | 7759.39 ns | 7762.46 ns |
| worst hold slack | 1.381 ns | 0.227 ns |

The figures come from `python3 -m klover.flow build` on the commit that chose these views; the datasheet gives those of the CI run.

Hold is repaired and timed at the kit's fastest view and setup at its slowest, each chosen by `python3 -m klover.liberty_views` on the synthesised netlist. It averages, over every timing arc of the cells that the netlist instantiates and weighted by their instance counts, the first entry of each delay table (fastest input slew, lightest load) and its middle entry. Hold paths are short and lightly loaded, so the fast view is the one with the smallest first-entry mean, ff_n40C_1v95 (60.7 ps against 62.8 ps for ff_100C_1v95). At mid-table the hot view is the faster (135.8 against 137.2 ps). The slow view is the one with the largest middle-entry mean, ss_n40C_1v28 (971 ps), below the macro's 1.62 V supply, so setup is timed with margin to spare. The ccsnoise copy of ff_n40C_1v95 holds the same delays and is not ranked. The worst hold figure is the removal check of the registers that the synchroniser releases. Synthesis gives 1419 cells and the placed design covers 14,408 um2 at 45% utilisation, large because synthesis runs without ABC. With NUM_CORES = 2 the flow and its two reports took 5.0 minutes of wall time in that run, beside other simulations on the machine.
