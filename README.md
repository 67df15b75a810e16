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
             +-------- vco_tank --------+            outside the macro: 2.5 nH differential, Q 10 in the benches
             |                          |
   tankp ----+---- vco_bank ------------+---- tankn   b3..b0, 83 fF MIM units on 18 um nfet switches
             +---- vco_varactor --------+             vtune through 0.5 kohm, 7.9 pF; six 16 um coupling MIMs a side,
             |                          |             2760 um of pfet_01v8 a side, gates at 2vdd/9 through 2 kohm
             +---- vco_buffer ----------+ --> outp, outn --> divider input
             |                          |
           R_G1 (to gate of M2)       R_G2 (to gate of M1)
             |                          |
             +------ vco_pair ----------+             nfet_01v8, 2 x 321.6 um, 48 fingers of 6.7 um,
                         | tail                       both gate ends contacted
                     vco_tail <-- iref (100 uA), en, b3..b0;  3.0 to 4.5 mA cascode mirror by code, filtered gates; nbias --> buffer sinks
                         |
                        vss
```

The pair, tail, bank and varactors are drawn by the scripts in layout/ and extracted by Magic; the
buffer is not drawn yet, and the inductor lies outside the macro.

## Results

Each row's worst figure over the locked corners (tt; ss at 1.62 V and 125 C; ss at 1.62 V and -40 C; ff
at 1.98 V and -40 C) and the eight fixed-seed mismatch samples at tt, from runs of this revision on
2026-12-25:

- Extracted: `signoff run signoff/vco.toml`, the whole sign-off, with the pair, tail, bank and varactors
  drawn and extracted by Magic (capacitance, with the tank wiring's resistance in vco_top) and the
  buffer from its schematic. It ends SIGNOFF PASS, with both planted faults caught; the stretch row
  temperature_drift is printed as missed and gates nothing.
- Schematic: `signoff sim signoff/vco.toml osc negr trim bands drift model --schematic`, the same
  benches on the SPICE subcircuits in spice/, which hold none of the drawn blocks' wiring.
- Model: vco/model.py fed by its block benches on the extracted core, from the model bench of the
  whole run (`python3 -m vco.agreement`), `make curves` (band overlap, the coverage after a trim on
  model counts) and `make drift-split` (drift). A dash marks a row that the model does not give.

| Row | Limit | Model | Schematic | Extracted |
|---|---|---|---|---|
| function_typical, code 7 at 1.2 V, tt | 2.40 to 2.48 GHz | 2.461 GHz | 2.653 GHz, missed | 2.452 GHz |
| tuning_coverage, margin after trim | at least 0 MHz | 9.4 MHz, ff_cold | no code covers the band at ff_cold, missed; 16.0 MHz at tt | 21.4 MHz, ff_cold |
| tuning_coverage_mismatch | at least 0 MHz | - | 15.4 MHz, sample 4 | 31.2 MHz, sample 5 |
| band_overlap | at least 20% | 89.3%, ss_cold and ff_cold | 89.3%, ff_cold | 88.5%, ff_cold |
| negative_conductance | at least 2.5 | 3.08 (model_startup), ss_hot | 3.53, ss_hot, code 15, 1.5 V | 3.20, ss_hot, code 15, 1.5 V |
| startup_time | at most 200 ns | - | 14.2 ns, ss_hot, code 15, 1.5 V | 14.9 ns, ss_hot, code 15, 1.5 V |
| buffer_swing | at least 0.3 V | - | 1.31 V, ss_hot, code 15, 1.5 V | 1.28 V, ss_hot, code 15, 1.5 V |
| function_mismatch, buffer swing | at least 0.3 V | - | 1.93 V, sample 4 | 1.85 V, sample 6 |
| supply_current, tt | at most 10 mA | - | 6.28 mA, code 15, 1.5 V | 6.25 mA, code 15, 0.3 V |
| oxide_voltage | at most 1.98 V | - | 2.009 V, missed, ff_cold, code 0, 0.3 V, varactor | 1.980 V, ff_cold, enable inverter at the supply |
| tank_wiring_loss, own row | at least 1% | - | 3.79%, ff_cold, code 0, 0.3 V | 3.69%, ff_cold, code 0, 0.3 V |
| model_agreement | at most 2% | - | 1.20%, tt | 0.84%, ss_cold |
| model_startup, own row | at least 2.5 | - | 3.42, ss_hot | 3.08, ss_hot |
| phase_noise (stretch), an estimate | at most -110 dBc/Hz | - | -109.6 dBc/Hz, missed | -110.4 dBc/Hz |
| temperature_drift (stretch) | at most 1.5% | 3.31%, ss_hot and ss_cold | 3.49%, missed, ss_hot | 2.78%, missed, ss_hot and ss_cold |

The circuit is centred on its extracted core. The drawn blocks add about 300 fF a side of wiring and
gate capacitance that the schematic lacks, so on the schematic every band lies about 200 MHz higher,
and the varactor gates, with less fixed capacitance beside them, swing further; the schematic column
misses function_typical, tuning_coverage at ff_cold and oxide_voltage for that reason alone. The
extracted column is the sign-off. The model's coverage margin at ff_cold is smaller than the trim
bench's because the model reads its band edges about 0.4% high, which the trim turns into a
different code.

The list signoff/pending, which CI prints, holds what is still open: the stretch row
temperature_drift, the plan's Kvco budget (below), and two misses at crossings outside the locked
corners, which the record Crossings gives in full: the varactors' oxide reaches 1.998 V at ss, 1.98 V
and 125 C (code 0, 0.3 V), and the varactor block's own Q row reads 288.4 against 290 at tt, 1.98 V
and -40 C. The rows tank_wiring_loss and model_startup are the project's own. The first holds the
bank and varactor wiring resistance of vco_top in the tank loss that negative_conductance divides by,
and the second is the model row that the planted fault tail_half_units must fail.

![Tuning curves at tt](doc/tuning_tt.png)

The tuning curves above come from the extracted core at tt (27 C, 1.8 V), from `make plots`, which runs
the frequency-run deck at 13 tuning voltages for five codes, each read by 25 ns from a kick near the
final swing. The steep part of the inversion-mode varactor's C-V lies between 1.0 and 1.4 V. There the
model bench gives |Kvco| up to 491 MHz/V at tt, 460 at ss_hot, 577 at ss_cold and 500 at ff_cold, each
on code 0, above the plan's budget of 450 MHz/V; the specification sets no limit on it, and
signoff/pending keeps it open. The record Tuning curves from the model (`make curves`) draws every
code at each locked corner.

The osc bench simulates the extracted core at about 0.29 s per simulated ns. The whole CI, `bash
.ci/run` on a clean clone of 637389f with HOME empty, took 25 min 58 s on this machine's 8 cores,
against the 30 minutes that it aims at. Each
configuration ended SIGNOFF PASS (vco, vco_pair, vco_tail, vco_bank and vco_varactor), and its
figures equal those of the table above. The datasheet, doc/datasheet.md, is written by `make datasheet` from the
folders of an earlier clean-clone CI run of this revision's circuit (36aa408, the same figures), `make
curves`, `make inductor-q` and `make datasheet-records`.

## The model

vco/model.py computes the oscillation from its blocks, one function an equation, citing Analysis of
the Effects of Elements Parasite on Cross-Coupled Oscillator in Millimeter Wave Band for the gate
resistance R_G = Rsh*Wf/(3*L*Nf) (a quarter of it with both gate ends contacted), the start-up
condition gm = 1/ro + 1/(Q*L*w) + R_G*(Cgs + 2Cgd)^2*w^2 and the minimum inductance for each Q. Its
parameters come from block benches (vco/blocks.py) that the model bench runs at each corner on the
netlists that the transistor runs use, so the drawn blocks are characterised on their extraction:

| Bench | What it gives |
|---|---|
| inductor | the tank half's series L and R at 2.44 GHz |
| pair on its tail | Cgs, Cgd, Cdb, gm and ro of a pair device at its bias as port admittances, with the gates and the drains driven in turn; the side admittance of the pair, cross-coupled through vco_top's own gate resistors, and of the buffer into its load, under a differential sine of 0.1 to 0.8 V |
| bank | the side admittance of codes 0, 1, 2, 4 and 8 under 0.3 to 0.7 V of swing, which add bit by bit because each bit is made of LSB units with their own bias |
| varactor | the side admittance from 0 to 1.8 V of vtune and 0.3 to 0.75 V of swing, at the gate and tune means that charge balance gives |

The oscillation is where the side's susceptance vanishes and the pair's large-signal conductance
G_pair(A) meets the tank's G_tank(A). The pair's capacitance a side is 1.0 pF at its bias
(Cgs + 4Cgd + Cdb) but 0.68 pF at 0.45 V of swing, which is why a small-signal model put the first
band 190 MHz high. vco_top's wiring capacitors and resistors are read from its own file. The model
evaluates 16 codes at 121 tuning points in 0.2 s; against the 25 ns transistor frequency runs of the
same bench, about 8 s each, that is 1.1e-5 to 1.8e-5 of their time (model_time_ratio of the whole run).

The model bench compares the model with the whole macro at codes 0, 7 and 15 and 0.9 V at each locked
corner. The varactor gates and the tune node sit behind slow feeds, and their means shift once the tank
swings, so the transistor runs start from the charge that the model's varactor bench found (an .ic on
the gate bias, gates and tune node) and print the remaining drift of those nodes beside each frequency,
46 mV/us at most at the compared points. model_agreement reads 0.49% at tt, 0.56% at ss_hot, 0.84% at
ss_cold and 0.44% at ff_cold, and code 7 at 1.2 V, printed but not bound, 0.28 to 0.60%. The `make
curves` spot check at five points a corner stays within 0.84%. The settled macro at tt, code 7, 1.2 V
(`make settle`, 4 us, run before the tail's gate filters) runs 0.8% below the model, because the tank's
common-mode second harmonic, which the pure sine of the block benches lacks, rectifies a current through
the varactors that lowers the gate bias (see Settling of the varactor bias).

The model also prints its start-up margin, gm_ratio, at code 15 and 1.5 V, which the project's row
model_startup holds at 2.5 or more, and the least differential inductance that keeps that margin at
Q 10: 0.81 nH at tt and 1.22 nH at ss_hot, against the 2.5 nH used. The planted fault tail_half_units
draws the tail's output branch with half its units, in the subcircuit and the layout script together;
the model's margin then falls to 1.72 at ss_hot while the transistors still oscillate at every
compared point.

### Phase noise

The Leeson estimate (vco/leeson.py) is taken at the model's carrier at tt, code 8 and 1.195 V for
2.44 GHz, with the model's amplitude (0.538 V a side) and loaded Q (8.63). It is an estimate, because
ngspice has no periodic noise analysis. Its noise factor sums only the macro's own elements from
ngspice's per-element .noise, with Rael and Abidi's pair and tail terms from Physical processes of
phase noise in differential LC oscillators; the bench's own vtune feed is shorted.

The figures below come from the model bench at tt alone (`signoff sim signoff/vco.toml model --corner
tt --samples 0`), run after the tuning feed went to 0.5 kohm with 7.9 pF and the gate bias got a third
MIM. The whole sign-off has not been rerun since, so the table of results still gives -110.4 dBc/Hz.

| Term at 1 MHz | dBc/Hz |
|---|---|
| tank, pair and tail (Leeson, noise factor 7.47) | -121.5 |
| tune node, 0.5 kohm feed (Kvco -421 MHz/V) | -121.3 |
| varactor gates in common mode (390 MHz/V) | -117.6 |
| tail current, AM to FM (84 pA/rtHz, df/dI_tail -23.5 MHz/mA) | -117.1 |
| total | -112.9 |

With the 0.35 x 1.9 um tuning feed and 2.1 pF, the tune node gave -113.7 dBc/Hz and the gates -116.6,
for -110.4 in all. The tail first carried 862 pA/rtHz at 1 MHz, the reference device's flicker
through the 45:1 mirror, for -96.8 dBc/Hz in all; its mirror and cascode gates are now filtered
(record Design failures). The vtune pin adds -130.5 dBc/Hz for each 1 nV/rtHz of noise on it at
1 MHz, falling 20 dB a decade, so a loop filter with 10 nV/rtHz at the pin would add as much as the
macro itself. The gates' term and the tail's now set the estimate, which clears -110 dBc/Hz by 2.9 dB.

### Temperature drift

`make drift-split` splits the drift bench's change from -40 to 125 C with the model, moving one
block's data at a time from cold to hot at the cold amplitude. At tt the frequency falls 75.0 MHz:
the varactor's C-V 67.3 MHz, the pair, tail and buffer 34.1 MHz, the bank nothing, and the smaller
amplitude when hot gives 23.9 MHz back. The varactor's share is 88.6 to 91.8% at every locked corner.
Three attempts on the varactor's gate bias are in the record
Design failures; none was kept.

## Layout

Each core block is drawn by a short gdstk script in layout/ (`make gds`), on the kit's layers by their
GDS numbers, and signed off on its own by its configuration in signoff/: DRC in Magic and KLayout, LVS
in Netgen, extraction, and one row of its block bench. Each ends SIGNOFF PASS in `signoff run
signoff/CELL.toml` of this revision, run on its own and again in CI.
The varactor block's row simulates the extraction with its identical fingers merged, which `make
extract` writes (build/merged/vco_varactor.spice), as signoff/vco.toml does, so run `make extract`
first. It gives the same path_q as the unmerged extraction to eight digits, in 5.9 s of CPU for its
three corners against 605 s (`signoff sim` of the row on this machine, shared with other runs).
The pictures come from `make pictures`, which draws them from the built GDS.

| Block | Size | Matching |
|---|---|---|
| vco_pair | 27.4 x 26.7 um | ABBA fingers with end dummies, both gate ends contacted, mirrored drain and cross-coupling wires |
| vco_tail | 169.4 x 133.1 um | reference among the mirror's units, with dummies, the band bits' segments in halves about it, and the gate filter capacitors in a band under the mirror |
| vco_bank | 210.4 x 68.7 um | halves mirrored about the switch row, each bit made of LSB units |
| vco_varactor | 137.8 x 160.1 um | both sides interleaved in one n-well, mirrored coupling MIMs, tune and gate-bias MIMs in a row under the resistors |

![vco_pair](doc/layout_vco_pair.png)
![vco_tail](doc/layout_vco_tail.png)
![vco_bank](doc/layout_vco_bank.png)
![vco_varactor](doc/layout_vco_varactor.png)

### Mismatch of merged fingers

The macro's benches simulate a copy of each extracted cell in which every set of identical parallel
fingers is written once (layout/merge.py), so that the whole macro runs about as fast as its schematic.
The kit's MOS cards divide each mismatch sigma by sqrt(l*w*mult) and use mult nowhere else, so the
merge writes mult=count beside m=count, and a merged device draws the mismatch of its whole area.
Before, with mult left at 1, each merged device drew the mismatch of one finger for all of them, which
made the pair's threshold mismatch about 7 times too wide (48 fingers a side) and a varactor side's
about 23 times (528 fingers). Netgen's setup deletes mult on MOS devices, so LVS does not see it.

The table gives the eight fixed-seed samples at tt on the same circuit (the extracted core of revision
637389f, before the band-coded tail) with each merge. The columns come from `signoff sim
signoff/vco.toml osc --corner tt` and `signoff sim signoff/vco.toml trim --corner tt`, except the
coverage with mult at 1, which is the clean-clone CI of 637389f, and the upper edge's drift with mult at 1,
which is the `make guards` record that set the trim's upper guard before the band-coded tail.

| Over the eight samples at tt | mult = 1 | mult = count |
|---|---|---|
| tuning_coverage_mismatch, least margin after trim | 31.2 MHz, sample 5 | 31.6 MHz, sample 5 |
| upper band edge's fall from the tester to the extremes | up to 15.0 MHz, sample 8 | 12.8 to 13.1 MHz |
| function_mismatch, least buffer swing at code 7 and 0.9 V | 1.853 V, sample 6 | 1.866 V, sample 8 |
| supply current at code 7 and 0.9 V | 5.960 to 6.327 mA | 6.090 to 6.310 mA |
| frequency at code 7 and 0.9 V, standard deviation | 1.81 MHz | 0.84 MHz |

## What the macro needs from its inductor

The inductor is outside the macro. `make inductor-q` runs negr at ss_hot with the tank's Q swept from
6 to 10, with the four core blocks extracted: negative_conductance holds its 2.5 down to a Q of 7.49 at
2.44 GHz (2.515 at 7.54). The inductor must therefore hold a differential Q of at least 7.5 at
2.44 GHz and 125 C, which is at most 2.55 ohm of series resistance a half of 1.25 nH. A top-metal
spiral whose resistance rises with a tc1 of 3.5e-3/K then needs a Q of at least 10.1 at 27 C. At the
Q of 10 that the benches assume at every temperature, the least ratio at ss_hot is 3.20. The model's
own least inductance for its start-up margin at Q 10 is 1.22 nH at ss_hot (see The model).

## Settling of the varactor bias

The osc bench reads its frequency over the last 20 cycles before 250 ns from enable, and the frequency
runs of the trim, bands and drift benches read theirs by 25 ns from a kick near the final swing. Once
the tank swings, a mean current of about 0.3 uA a side at tt, code 7 and 1.2 V flows from the gate-bias
divider through the gate feeds and the varactors and out through vtune. Through the divider's 62 kohm
the gate bias then sinks by up to 30 mV with a time constant near 1 us, and in the steep part of the C-V
the frequency follows. The current is rectified from the tank's common-mode second harmonic: the
varactor block alone, driven by a pure differential sine of 0.54 V at 1.2 V, settles within 0.5 mV of
the divider's level over 2 us, and with 50 mV of common-mode second harmonic added it settles 6 mV low
(ngspice runs of the extracted block outside the benches). `make settle` runs the macro for 4 us from
enable with the core extracted, and reads the frequency and the gate, gate-bias and tune means over 20
cycles before each time. The 50 ns window, the first with a settled swing, stands for the frequency
runs.

| Case, code 7 | Settled, at 4 us | 250 ns from settled | 50 ns from settled | Bias change over the last 500 ns |
|---|---|---|---|---|
| tt, 1.2 V | 2440.7 MHz | +14.1 MHz | +22.1 MHz | 0.55 mV |
| ss_hot, 1.2 V | 2317.6 MHz | +3.1 MHz | +4.6 MHz | 0.28 mV |
| ss_cold, 1.2 V | 2430.3 MHz | +9.7 MHz | +16.3 MHz | 0.34 mV |
| ff_cold, 1.2 V | 2569.6 MHz | +4.4 MHz | +8.9 MHz | 0.20 mV |
| tt, 0.9 V | 2548.1 MHz | +1.4 MHz | +2.5 MHz | 0.11 mV |
| ss_hot, 0.9 V | 2423.4 MHz | +9.6 MHz | +14.4 MHz | 0.83 mV |
| ss_cold, 0.9 V | 2509.6 MHz | +0.2 MHz | +0.1 MHz | 0.13 mV |
| ff_cold, 0.9 V | 2626.5 MHz | 0.0 MHz | -0.3 MHz | 0.00 mV |
| tt, 0.3 V | 2577.0 MHz | +0.1 MHz | -0.3 MHz | 0.06 mV |
| tt, 1.5 V | 2351.6 MHz | +0.6 MHz | +0.6 MHz | 0.07 mV |

Over the last 500 ns of every run the gate, gate-bias and tune means move by less than 1 mV, so the
settled column is read on a settled bias. The table was run before the tuning feed went to 0.5 kohm
with 7.9 pF and the gate bias to 5.8 pF. Since then only the case at tt and 1.2 V was rerun
(`signoff sim tb/records.toml settle --corner tt --at vtune=1.2`): it settles at 2447.6 MHz, reads
7.7 MHz above that at 250 ns and 11.8 MHz at 50 ns, and its bias moves 0.30 mV over the last 500 ns.
What the table means for the figures of CI:

- function_typical reads 2.455 GHz at 250 ns and settles at 2.448 GHz at tt, still inside 2.40 to
  2.48 GHz.
- The trim, tuning_coverage and band_overlap rest on the band edges at 0.3 and 1.5 V, where the C-V is
  flat and the bias moves by 2.5 mV at most: their early readings lie within 0.6 MHz of settled at tt.
- The drift bench reads code 7 at 0.9 V. At ss its 125 C reading lies 14.4 MHz above settled while its
  -40 C reading is settled, so the settled drift at ss is about 0.6 percentage points larger than
  the 2.86% that CI gives; temperature_drift is a stretch row, missed either way.

The settling comes from the divider's impedance. Sixteen times its current would bring the time
constant to about 60 ns, but the 80 uA would take the supply current at tt past the plan's 6.3 mA, and
its 3.9 kohm would put the gate bias's pole above 1 MHz, for about 8 nV/rtHz there against 6.3 (an
estimate from the divider's R and C, made with 3.9 pF on the gate bias). The circuit keeps its divider, and the distances above stand.

## Oxide at the ends of the supply and temperature ranges

The lock's row oxide_voltage reads each corner at its own supply and temperature. The varactors'
gate-to-well voltage, (7/9)vdd plus the gate swing, is largest at 1.98 V, at either temperature end, so
the project's own row oxide_range holds those cases at every corner's process and passives. Its
command bench, `oxide` (vco/oxide.py on tb/oxide.spice), sets 1.98 V itself and runs -40 and 125 C, each
at code 0 and 0.3 V and at code 15 and 1.5 V, in one ngspice session. Each run starts from the operating
point with en high and a kick of about 1 V of differential swing, lasts 40 ns, and is read over its last
20 ns by the oxide measurement of the osc bench. The corner list comes from the lock, as it does for the
Makefile (`python3 -m vco.kit --list`) and the scripts in vco/.

| Corner | Code 0, 0.3 V, -40 C | Code 15, 1.5 V, -40 C | Code 0, 0.3 V, 125 C | Code 15, 1.5 V, 125 C |
|---|---|---|---|---|
| ss_cold_high | 2.017 V, varactor | 1.980 V, enable inverter | 1.995 V, varactor | 1.980 V, enable inverter |
| tt | 1.985 V, varactor | 1.980 V, enable inverter | 1.980 V, enable inverter | 1.980 V, enable inverter |

These come from `signoff sim signoff/vco.toml oxide` at each corner, with the four core blocks
extracted and the buffer from its schematic. The row misses at both, since the tail current does not
yet follow the band code, and it is on the pending list. The other three corners were not run.

At ss_cold_high, code 0 and 0.3 V, the osc bench reads 2.015 V at 250 ns from enable, 2 mV below the
short run. The difference is the tail's filtered cascode gate, which in osc is still charging after
enable (1.290 V at 250 ns against 1.344 V from the operating point), so osc draws 6.26 mA against
6.33 mA and swings 10 mV less. Longer runs of the same deck at ss_cold_high (ngspice outside the
benches) show that 40 ns is enough. At code 0, 0.3 V and -40 C, run for 150 ns, the reading is 2.017 V
over every 20 ns window that ends at 30 ns or later. At code 15, 1.5 V and -40 C and at code 0, 0.3 V and
125 C, run for 100 ns, the envelope moves by less than 0.3% after 10 ns and the reading does not change
after 25 ns. A corner takes 58 s of one core, against 110 s for one 250 ns osc run.

## Noise at the tuning port

`make noise` runs .noise at tt on the extracted core. At 1 MHz the tune node reads 2.9 nV/rtHz, a
varactor gate 6.8, the difference of the two gates 9.7 and the gate bias 5.5 nV/rtHz.

| Revision of the feeds | Tune node | Gate | Gate difference | Gate bias |
|---|---|---|---|---|
| 20 kohm tuning feed, undecoupled divider (schematic) | 12.9 | 9.9 | 13.6 | 25.4 |
| 0.35 x 1.9 um tuning feed with 2.1 pF, 3.9 pF on the gate bias | 6.8 | 7.2 | 9.7 | 6.3 |
| 0.5 kohm tuning feed with 7.9 pF, 5.8 pF on the gate bias | 2.9 | 6.8 | 9.7 | 5.5 |

The gate feeds, 0.35 x 1.9 um like the earlier tuning feed, are called 2 kohm in this document and
read 2.85 kohm at tt in the kit's model, heads included. In the per-element .noise of the Leeson
estimate, 86% of the gates' common-mode noise at 1 MHz comes from the gate-bias divider, mostly from
its two segments under the tap, 13% from the gate feeds and 1% from the tuning feed. More capacitance
on the gate bias lowers the divider's share but passes more of each gate feed's noise to its gate
(record Design failures), and shorter gate feeds would load the varactor path, whose loss they
mostly set.

## Using the macro

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | tank centre tap, varactor n-well, follower drains |
| vss | ground | 0 V | |
| en | input | CMOS | 1 turns on the tail and the buffer sinks; 0.1 pF to vss inside |
| iref | input | 100 uA sunk | reference current from the chip's bias |
| vtune | input | 0.3 to 1.5 V | fine tuning, higher vtune gives lower frequency; 0.5 kohm and 7.9 pF inside; sinks the varactors' rectified current, about 0.7 uA at tt, code 7 and 1.2 V; -130.5 dBc/Hz at 1 MHz for each 1 nV/rtHz on it |
| b3..b0 | input | CMOS | band code, b3 the MSB, code 15 the lowest band. Each bit also switches its share of the tail current and carries 10 uA through the tail's switch divider |
| outp, outn | output | about 0.8 V DC | buffered differential output |

Trim the band once on the tester. Count the output divided by 16 in a 1 ms gate for every code at
0.3 and 1.5 V, at 27 C and 1.8 V, and pass the counts to `python3 -m vco.trim COUNTS`. It prints the code
whose worse edge margin is largest after a guard band for each edge: 70 MHz at the lower edge and
19 MHz at the upper. `make guards` gives them. It runs the trim bench at the locked corners that
tuning_coverage is held at (tt, ss_hot and ff_cold), the four process and passive crossings and the
eight mismatch samples at tt, with the four core blocks extracted, the tail current following the band
code and each merged device drawing the mismatch of its whole area. Its run of this revision on
2026-12-25 (18 min 24 s on the 8 cores) found the lower edge rising by up to 66.3 MHz (ss with
resistors and capacitors high, code 7, to 1.98 V and -40 C) and the upper edge falling by up to
15.2 MHz (ff with resistors and capacitors high, code 7, to 1.62 V and 125 C); each guard adds 4 MHz to
that and rounds. Over the eight samples the lower edge rises by 47.4 to 50.4 MHz and the upper edge
falls by 12.6 to 13.0 MHz. The trim bench sets its own supply and temperature, so ss_hot_high repeats
ss_hot's process and passives, and ff_hot_low repeats ff_cold's; each pair gave the same figures.

## Running it

You need ngspice, Magic, Netgen, KLayout, make, Python 3 and the SKY130 kit under PDK_ROOT. The project
also needs `signoff`, its sign-off tool, which runs DRC, LVS and extraction on the drawn cells, runs
every bench at every corner, and judges the rows of the specification. Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list.

On a fresh machine, two commands do all the set-up. The first draws and extracts the core, runs the
oscillator at typical and prints its frequency, swing and current. The second runs the tests, the
whole sign-off of the macro and of each drawn block, and prints the pending list.

```
make osc
make check
```

CI (`bash .ci/run`) installs what it uses and calls `make check`.

Other targets:

| Target | What it does |
|---|---|
| `make gds`, `make extract` | draw the core into build/gds; extract it with Magic and merge identical fingers into build/merged |
| `make pictures` | the layout pictures in doc/ |
| `make sizing` | the gm/ID tables and vco/sizing.txt |
| `make blocks` | the block benches in tb/block at `CORNER=tt` |
| `make negr`, `trim`, `bands`, `drift`, `oxide` | one bench at `CORNER=tt` |
| `make plots` | the tuning curves in doc/ |
| `make crossings` | the block benches, osc, negr, trim and bands at six crossings of the ranges (record Crossings) |
| `make guards` | the trim guards' drift over corners, crossings and samples |
| `make inductor-q` | the least inductor Q for start-up at ss_hot |
| `make noise` | tuning-port and gate noise at tt |
| `make settle` | 4 us runs from enable, against the CI figures |
| `make curves` | the model's tuning curves, Kvco and coverage at the locked corners, with a transistor spot check (record Tuning curves from the model) |
| `make drift-split` | the model's split of the drift bench's change over temperature |
| `make datasheet-records`, `make datasheet` | the phase-noise and supply records at tt, then the datasheet and its curves in doc/ |

Of these, only gds and extract run in CI; the records from crossings on are configured in
tb/records.toml, on the netlists that signoff/vco.toml names.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and vco_top, the level above them |
| layout/ | the gdstk scripts of the drawn blocks, the merge of extracted fingers and the pictures |
| tb/ | osc, negr, the frequency-run deck, noise and settle, and records.toml for the runs outside CI; tb/block holds block benches, tb/load the divider input |
| vco/ | sizing, measurements, trim, guards, the frequency runs, the model and its block benches, the Leeson estimate and the datasheet |
| signoff/ | the sign-off configurations of the macro and of each drawn block, the locked limits and the pending list |
| tests/ | tests of the Python, their inputs in tests/cases and planted faults in tests/faults |
| doc/ | the datasheet, the design review table, the record of the crossings, the design failures, the model's curves, curves and layout pictures |
