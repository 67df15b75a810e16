# pullrange-vco

pullrange-vco is a trimmed 2.4 GHz LC VCO hard macro for the radio of an industrial wireless sensor
chip, on SKY130 with its 1.8 V devices. An NMOS cross-coupled pair drives a centre-tapped tank. A
4-bit bank of MIM capacitors sets the band once in production, and MIM-coupled inversion-mode pfet
varactors tune it from 0.3 to 1.5 V. A differential source follower drives the divider input. After the
band trim the macro covers 2.40 to 2.48 GHz over 1.62 to 1.98 V and -40 to 125 C, and it draws at most
10 mA.

```
                    vdd (tank centre tap)
                         |
             +-------- vco_tank --------+            lumped, 2.5 nH differential, Q = 10
             |                          |
   tankp ----+---- vco_bank ------------+---- tankn   b3..b0, MIM + nfet switch units
             +---- vco_varactor --------+             vtune, MIM-coupled pfet_01v8
             +---- vco_buffer ----------+ --> outp, outn --> divider input
             |                          |
           R_G1 (to gate of M2)       R_G2 (to gate of M1)
             |                          |
             +------ vco_pair ----------+             nfet_01v8, 2 x 241 um, 12 fingers
                         | tail
                     vco_tail <-- iref (100 uA), en;  nbias --> vco_buffer sinks
                         |
                        vss
```

## Results

Every figure below comes from the schematic (the SPICE subcircuits in spice/, with estimated wire
loads and the gate-resistance resistors of vco_top), in the whole run `signoff run signoff/vco.toml`
of this revision, over the corners tt, ss_hot, ss_cold and ff_cold and eight fixed-seed mismatch
samples at tt. The core is not drawn yet, so no figure comes from an extracted layout.

| Row | Limit | Worst | Where |
|---|---|---|---|
| function_typical, code 7 at 1.2 V | 2.40 to 2.48 GHz | 2.425 GHz | tt |
| tuning_coverage, margin after trim | at least 0 MHz | 13.4 MHz | ff_cold |
| tuning_coverage_mismatch | at least 0 MHz | 12.5 MHz | tt, sample 1 |
| band_overlap | at least 20% | 87.4% | ff_cold |
| negative_conductance | at least 2.5 | 2.71 | ss_hot, code 15, 1.5 V |
| startup_time | at most 200 ns | 16.2 ns | ss_hot, code 15, 1.5 V |
| buffer_swing | at least 0.3 V | 1.06 V | ss_hot, code 15, 1.5 V |
| function_mismatch, buffer swing | at least 0.3 V | 1.62 V | tt, sample 4 |
| supply_current | at most 10 mA | 6.37 mA | tt, code 15, 1.5 V |
| oxide_voltage | at most 1.98 V | 1.980 V | ff_cold, enable inverter at the 1.98 V supply |
| tank_wiring_loss, own row | at least 1% | 2.68% | ff_cold, code 0, 0.3 V |
| model_agreement | at most 2% | not measured | the model is not built yet |
| phase_noise (stretch) | at most -110 dBc/Hz | not measured | the model is not built yet |
| temperature_drift (stretch) | at most 1.5% | 2.74%, missed | ss_hot |

The open items are listed in signoff/pending, which CI prints. The row tank_wiring_loss is the
project's own. It holds the bank and varactor wiring resistance of vco_top in the tank loss that
negative_conductance divides by.

![Tuning curves at tt](doc/tuning_tt.png)

The tuning curves above come from the schematic at tt (27 C, 1.8 V), from `make plots`, which runs the
frequency-run deck at 13 tuning voltages for five codes. The steep part of the inversion-mode varactor's
C-V lies between 1.0 and 1.4 V, where Kvco reaches about -420 MHz/V on code 0.

At tt, code 7 and 1.2 V, the osc bench of the same run gives 2.425 GHz, 1.59 V differential
peak-to-peak at the buffer and 6.37 mA with the reference current. The osc bench simulates at
0.083 s per simulated ns (20.8 s for its 250 ns transient, one ngspice thread, tt, code 7, 1.2 V). The
whole CI, `bash .ci/run` on a clean clone, took 4 min 51 s on this machine's 8 cores (34 min of CPU
time), inside the 30 minutes that it aims at.

## Using the macro

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | tank centre tap, varactor n-well, follower drains |
| vss | ground | 0 V | |
| en | input | CMOS | 1 turns on the tail and the buffer sinks |
| iref | input | 100 uA sunk | reference current from the chip's bias |
| vtune | input | 0.3 to 1.5 V | fine tuning, higher vtune gives lower frequency |
| b3..b0 | input | CMOS | band code, b3 the MSB, code 15 the lowest band |
| outp, outn | output | about 0.8 V DC | buffered differential output |

Trim the band once on the tester. Count the output divided by 16 in a 1 ms gate for every code at
0.3 and 1.5 V, at 27 C and 1.8 V, and pass the counts to `python3 -m vco.trim COUNTS`. It prints the code
whose worse edge margin is largest after a guard band for each edge (55 MHz at the lower edge, 16 MHz
at the upper), taken from the supply and temperature drift that the trim bench measures.

## Running it

You need ngspice, make, Python 3 and the SKY130 kit under PDK_ROOT. The project also needs `signoff`,
its sign-off tool, which runs every bench at every corner and judges the rows of the specification.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on
the pending list.

On a fresh machine, two commands do all the set-up. The first runs the oscillator at typical and
prints its frequency, swing and current. The second runs the tests, the whole sign-off and prints the
pending list.

```
make osc
make check
```

Other targets: `make sizing` sweeps the gm/ID tables and writes vco/sizing.txt, `make blocks` runs the
block benches in tb/block, and `make negr`, `trim`, `bands` or `drift` run one bench at `CORNER=tt`.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and vco_top, the level above them |
| tb/ | osc, negr and the frequency-run deck; tb/block holds block benches, tb/load the divider input |
| vco/ | sizing, measurements, trim and the frequency runs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the Python, their inputs in tests/cases and planted faults in tests/faults |
| doc/ | the design review table and the design failures met on the way |
