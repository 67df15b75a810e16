# Crossings

The locked corners (tt; ss at 1.62 V and 125 C; ss at 1.62 V and -40 C; ff at 1.98 V and -40 C; ss at
1.98 V and -40 C with resistors and capacitors high) do not hold every combination that the
specification's ranges allow. `make crossings` runs the shortest bench of each core block and the
whole-macro benches osc, negr, trim and bands once at six crossings next to them, without mismatch
samples:

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ff_hot_low | ff | 1.62 V | 125 C | low |
| ss_cold_low | ss | 1.62 V | -40 C | low |
| ff_cold_high | ff | 1.98 V | -40 C | high |
| tt_hot_low | tt | 1.62 V | 125 C | typical |
| ss_hot_high | ss | 1.98 V | 125 C | high |
| tt_cold_high | tt | 1.98 V | -40 C | typical |

ss with resistors and capacitors low and ff with them high set the passives against the transistors.

The figures below come from one run of `make crossings` at revision 942ba34, on 2026-12-25 (21 min
13 s on the 8 cores), with the pair, tail, bank and varactors drawn and extracted (capacitance only,
as signoff/vco.toml simulates them, each merged device drawing the mismatch of its whole area), the
tail current following the band code, and the buffer and tank from their schematics. signoff prints
such runs as "on the schematic", because the buffer is not drawn. Each bench's log is
build/crossings/BENCH.log.

## Block benches

| Block row (own) | Limit | Worst at a crossing | Where | Result |
|---|---|---|---|---|
| pair_gm | at least 28 mS | 28.01 mS | ff_hot_low | met |
| varactor path_q, at 1.5 V and 2.4 GHz | at least 290 | 288.4 | tt_cold_high | missed |
| bank lsb_step | 55 to 90 fF | 59.8 to 83.7 fF | ss_cold_low, ff_cold_high | met |
| tail_current at 0.55 V, code 15 | 4.35 to 4.65 mA | 4.50 to 4.53 mA | ff_hot_low, tt_cold_high | met |

The varactor path's Q at 1.5 V is lowest where the gates sit least far into inversion: at -40 C with
typical transistors the pfet threshold is highest. The row is the block's share of the tank loss, set for
start-up at ss and 125 C, where it reads 328 at the crossing ss_hot_high. At tt_cold_high the pair's gm
is 39 mS and negr's ratio at code 15 and 1.5 V is 4.86, so the 0.5% shortfall costs no start-up margin.
It is written down here as a miss and not mended; signoff/pending carries it.

## Whole macro

| Row | Limit | Worst at a crossing | Where |
|---|---|---|---|
| startup_time | at most 200 ns | 14.67 ns | ss_hot_high, code 0, 1.5 V |
| buffer_swing | at least 0.3 V | 1.396 V | tt_hot_low, code 0, 1.5 V |
| supply_current | at most 10 mA | 6.81 mA (4.72 at least) | ss_hot_high, code 15, 1.5 V |
| oxide_voltage | at most 1.98 V | 1.980 V | every crossing at 1.98 V, devices with a gate or drain at a rail |
| oxide on the varactors (varactor_oxide_v) | at most 1.98 V | 1.930 V | ss_hot_high, code 0, 0.3 V |
| negative_conductance | at least 2.5 | 3.32 | ss_hot_high, code 15, 1.5 V |
| tank_wiring_loss (own) | at least 1% | 3.73% | ss_cold_low, code 0, 0.3 V |
| tuning_coverage, margin after trim | at least 0 MHz | 21.7 MHz | ss_cold_low, code 13 |
| band_overlap | at least 20% | 87.5% | tt_cold_high |

The tail current now follows the band code, 3.0 mA at code 0 to 4.5 mA at code 15, so the low codes,
whose tank loss is least, swing no further than the high ones. The varactors' gate-to-well voltage at
code 0 and 0.3 V fell from 1.996 to 1.930 V at ss_hot_high and from 1.984 to 1.924 V at tt_cold_high,
and oxide_voltage's worst is now a device whose gate or drain sits at the 1.98 V rail, which reads
1.980 V at every crossing at that supply. The record Design failures gives the earlier attempts.
osc's row function_typical, a tt row, reads 2.373 to 2.574 GHz at the crossings, where no trim has
picked the code; signoff marks it missed there, so the
osc line of `make crossings` ends with exit 1, and it binds only at tt.

The trim bench picks the code at each crossing from its own tester reading and then moves the die to
each end of the supply and temperature ranges:

| Crossing | Code | Lower edge rise | Upper edge fall | Margin |
|---|---|---|---|---|
| ff_hot_low | 12 | 34.4 MHz | 13.0 MHz | 27.8 MHz |
| ss_cold_low | 13 | 54.8 MHz | 11.4 MHz | 21.7 MHz |
| ff_cold_high | 7 | 40.6 MHz | 15.2 MHz | 31.9 MHz |
| tt_hot_low | 9 | 49.9 MHz | 12.9 MHz | 36.0 MHz |
| ss_hot_high | 7 | 66.3 MHz | 12.5 MHz | 39.4 MHz |
| tt_cold_high | 9 | 49.9 MHz | 12.9 MHz | 36.0 MHz |

The trim bench takes only the process and the passives from a crossing; its tester reading is at 27 C
and 1.8 V, so tt_hot_low and tt_cold_high are the same trim. The drifts lie inside the guards of
vco/trim.py (70 MHz at the lower edge, 19 MHz at the upper), which `make guards` takes from the locked
corners, four process and passive crossings and the eight samples.

No crossing became a corner of signoff/vco.toml: no transistor row misses at any of them, and the
block row that misses, path_q, costs no start-up margin.
