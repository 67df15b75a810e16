# Crossings

The locked corners (tt; ss at 1.62 V and 125 C; ss at 1.62 V and -40 C; ff at 1.98 V and -40 C) do not
hold every combination that the specification's ranges allow. `make crossings` runs the shortest bench
of each core block and the whole-macro benches osc, negr, trim and bands once at six crossings next to
them, without mismatch samples:

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ff_hot_low | ff | 1.62 V | 125 C | low |
| ss_cold_low | ss | 1.62 V | -40 C | low |
| ff_cold_high | ff | 1.98 V | -40 C | high |
| tt_hot_low | tt | 1.62 V | 125 C | typical |
| ss_hot_high | ss | 1.98 V | 125 C | high |
| tt_cold_high | tt | 1.98 V | -40 C | typical |

ss with resistors and capacitors low and ff with them high set the passives against the transistors.

The figures below come from one run of `make crossings` at revision c3c4a74, on 2026-12-25, with the
pair, tail, bank and varactors drawn and extracted (capacitance only, as signoff/vco.toml simulates
them) and the buffer and tank from their schematics. signoff prints such runs as "on the schematic",
because the buffer is not drawn. Each bench's log is build/crossings/BENCH.log.

## Block benches

| Block row (own) | Limit | Worst at a crossing | Where | Result |
|---|---|---|---|---|
| pair_gm | at least 28 mS | 28.01 mS | ff_hot_low | met |
| varactor path_q, at 1.5 V and 2.4 GHz | at least 290 | 287.7 | tt_cold_high | missed |
| bank lsb_step | 55 to 90 fF | 59.8 to 83.7 fF | ss_cold_low, ff_cold_high | met |
| tail_current at 0.55 V | 4.35 to 4.65 mA | 4.45 to 4.51 mA | ss_hot_high, ff_cold_high | met |

The varactor path's Q at 1.5 V is lowest where the gates sit least far into inversion: at -40 C with
typical transistors the pfet threshold is highest. The row is the block's share of the tank loss, set for
start-up at ss and 125 C, where it reads 327 at the crossing ss_hot_high. At tt_cold_high the pair's gm
is 39 mS and negr's ratio at code 15 and 1.5 V is 4.85, so the 1% shortfall costs no start-up margin.
It is written down here as a miss and not mended. With the 0.5 kohm tuning feed that came after this
run, the row reads 288.4 at tt_cold_high and negr's ratio 4.86 (`signoff sim tb/records.toml
varactor_cv --corner tt_cold_high --samples 0`, and the same for negr).

## Whole macro

| Row | Limit | Worst at a crossing | Where |
|---|---|---|---|
| startup_time | at most 200 ns | 15.19 ns | ss_hot_high, code 15, 1.5 V |
| buffer_swing | at least 0.3 V | 1.342 V | ss_hot_high, code 15, 1.5 V |
| supply_current | at most 10 mA | 6.37 mA (6.07 at least) | ss_hot_high, code 15, 1.5 V |
| oxide_voltage | at most 1.98 V | 1.996 V, missed | ss_hot_high, code 0, 0.3 V, varactor |
| negative_conductance | at least 2.5 | 3.32 | ss_hot_high, code 15, 1.5 V |
| tank_wiring_loss (own) | at least 1% | 3.65% | ss_cold_low, code 0, 0.3 V |
| tuning_coverage, margin after trim | at least 0 MHz | 17.8 MHz | ss_cold_low, code 13 |
| band_overlap | at least 20% | 86.1% | tt_cold_high |

oxide_voltage reads 1.980 V at every crossing at 1.98 V except two, both on the varactors at code 0 and
0.3 V: 1.996 V at ss_hot_high and 1.984 V at tt_cold_high. The other readings at 1.98 V are the enable
inverter, whose gate sits at the supply; they read 1.982 V in an earlier run of this target, before en
and en_b were decoupled (see Design failures). The varactors' n-well is at vdd and their gates sit at
2vdd/9, 0.44 V at 1.98 V; at code 0 and 0.3 V the swing is largest, and at ss and 125 C the gates dip
0.45 V below their bias. At the locked corner ff_cold the same stress is 1.951 V.

Raising the gate bias to 4vdd/17 moved the stress down by 26 mV, but it took the varactor path's Q at
1.5 V at ff_cold from 298 to 289, under its row's 290 at a locked corner (Design failures, "Varactor
gate-to-well stress at 1.98 V and 125 C"). The bias stays at 2vdd/9, and the two crossings are a miss:
the macro overstresses its varactor oxide by up to 16 mV at code 0 and 0.3 V when the supply sits at
1.98 V together with a slow or typical die. The list signoff/pending carries it under its own key. A
mend would take the gate swing down at code 0, where the bank adds the least capacitance, or a gate
bias that follows the tank's amplitude.

The trim bench picks the code at each crossing from its own tester reading and then moves the die to
each end of the supply and temperature ranges:

| Crossing | Code | Lower edge rise | Upper edge fall | Margin |
|---|---|---|---|---|
| ff_hot_low | 12 | 34.9 MHz | 12.7 MHz | 22.7 MHz |
| ss_cold_low | 13 | 56.3 MHz | 11.7 MHz | 17.8 MHz |
| ff_cold_high | 6 | 44.5 MHz | 14.4 MHz | 45.1 MHz |
| tt_hot_low | 9 | 52.2 MHz | 13.5 MHz | 34.3 MHz |
| ss_hot_high | 7 | 70.4 MHz | 12.7 MHz | 30.9 MHz |
| tt_cold_high | 9 | 52.2 MHz | 13.5 MHz | 34.3 MHz |

The trim bench takes only the process and the passives from a crossing; its tester reading is at 27 C
and 1.8 V, so tt_hot_low and tt_cold_high are the same trim. The drifts lie inside the guards of
vco/trim.py (74 MHz at the lower edge, 19 MHz at the upper), which `make guards` takes from the locked
corners, four process and passive crossings and the eight samples.

No crossing became a corner of signoff/vco.toml: no transistor row other than the two above misses at
any of them.

## Tail with filtered gates

The tail's mirror and cascode gates were later filtered for its 1 MHz noise (record Design failures).
Its block bench and osc were then run again at the six crossings on 2026-12-25, with the new tail
drawn and extracted (`signoff sim tb/records.toml tail` and `osc`, `--samples 0`). The trim, bands
and negr benches and the other blocks' benches were not run again.

| Row | Limit | Worst at a crossing | Where | Result |
|---|---|---|---|---|
| tail_current at 0.55 V (own) | 4.35 to 4.65 mA | 4.49 to 4.53 mA | ss_hot_high, tt_cold_high | met |
| startup_time | at most 200 ns | 14.85 ns | ss_hot_high, code 15, 1.5 V | met |
| buffer_swing | at least 0.3 V | 1.374 V | ss_hot_high, code 15, 1.5 V | met |
| supply_current | at most 10 mA | 6.38 mA | ss_hot_high, code 15, 1.5 V | met |
| oxide_voltage | at most 1.98 V | 1.998 V, missed | ss_hot_high, code 0, 0.3 V, varactor | missed |

The oxide miss is the varactors' at code 0 and 0.3 V, as before: 1.998 V at ss_hot_high and 1.983 V at
tt_cold_high. Every device of the tail and the enable inverter reads 1.980 V at the 1.98 V crossings.
