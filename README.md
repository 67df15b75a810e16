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

Each row's worst figure over the five locked corners and the eight fixed-seed mismatch samples at tt.
The corners are tt (1.8 V, 27 C); ss_hot (ss, 1.62 V, 125 C); ss_cold (ss, 1.62 V, -40 C); ff_cold (ff,
1.98 V, -40 C); and ss_cold_high (ss, 1.98 V, -40 C). Resistors and capacitors are high at the ss
corners and low at ff_cold. The runs are of this revision's circuit, made on 2026-12-25:

- Extracted: the whole sign-off, `signoff run signoff/vco.toml`, from the clean-clone CI of 774aa3f.
  The pair, tail, bank and varactors are drawn and extracted by Magic (capacitance, with the tank
  wiring's resistance in vco_top), and the buffer comes from its schematic. It ends SIGNOFF PASS with
  both planted faults caught. The stretch row temperature_drift is printed as missed and gates
  nothing.
- Schematic: `signoff sim signoff/vco.toml osc negr trim bands drift model oxide --schematic` at
  774aa3f, the same benches on the SPICE subcircuits in spice/. These hold none of the drawn blocks' wiring.
- Model: vco/model.py fed by its block benches on the extracted core, from the model bench of the
  whole run (`python3 -m vco.agreement`), `make curves` (the coverage after a trim on model counts,
  and the band overlap, taken from its model curves at 0.3 and 1.5 V by the bands bench's formula)
  and `make drift-split` (drift). A dash marks a row that the model does not give.

| Row | Limit | Model | Schematic | Extracted |
|---|---|---|---|---|
| function_typical, code 7 at 1.2 V, tt | 2.40 to 2.48 GHz | 2.477 GHz | 2.668 GHz, missed | 2.463 GHz |
| tuning_coverage, margin after trim | at least 0 MHz | 13.7 MHz, ff_cold | no code covers the band at ff_cold, missed; 21.0 MHz at tt | 27.8 MHz, ff_cold |
| tuning_coverage_mismatch | at least 0 MHz | - | 19.3 MHz, sample 4 | 35.2 MHz, sample 5 |
| band_overlap | at least 20% | 87.0%, ss_cold_high | 85.1%, ss_cold_high | 85.3%, ss_cold_high |
| negative_conductance | at least 2.5 | 3.08 (model_startup), ss_hot | 3.53, ss_hot, code 15, 1.5 V | 3.20, ss_hot, code 15, 1.5 V |
| startup_time | at most 200 ns | - | 14.1 ns, ss_hot, code 0, 1.5 V | 16.6 ns, ss_cold, code 15, 1.5 V |
| buffer_swing | at least 0.3 V | - | 1.42 V, ss_hot, code 0, 1.5 V | 1.32 V, ss_hot, code 0, 1.5 V |
| function_mismatch, buffer swing | at least 0.3 V | - | 1.80 V, sample 4 | 1.73 V, sample 1 |
| supply_current, tt | at most 10 mA | - | 6.79 mA, code 15, 1.5 V | 6.69 mA, code 15, 0.3 V |
| oxide_voltage | at most 1.98 V | - | 1.992 V, missed, ss_cold_high, code 0, 0.3 V, varactor | 1.980 V, ff_cold and ss_cold_high, enable inverter; varactors 1.954 V, ss_cold_high, code 0, 0.3 V |
| oxide_range, own row | at most 1.98 V | - | 1.985 V, missed, ss corners, code 0, 0.3 V, -40 C, varactor | 1.980 V, every corner, enable inverter; varactors 1.948 V, ss corners, code 0, 0.3 V, -40 C |
| tank_wiring_loss, own row | at least 1% | - | 3.90%, ff_cold, code 0, 0.3 V | 3.79%, ff_cold, code 0, 0.3 V |
| model_agreement | at most 2% | - | 1.10%, ss_cold_high | 1.40%, ss_cold_high |
| model_startup, own row | at least 2.5 | - | 3.42, ss_hot | 3.08, ss_hot |
| phase_noise (stretch), an estimate | at most -110 dBc/Hz | - | -112.9 dBc/Hz | -114.0 dBc/Hz: tank -120.7, tune -120.4, gates -117.1, tail AM to FM -125.3 |
| temperature_drift (stretch) | at most 1.5% | 3.54%, ss_hot and ss_cold | 3.84%, missed, ss_hot and ss_cold | 3.00%, missed, ss_hot and ss_cold |

The coverage margins in the table are the least, over the supply and temperature extremes, of the
code that the trim picked at each corner or sample, and no bound for a die. Each margin is that of the
code picked in this run. Counts a few MHz away pick a neighbouring code, so count only on the trim's
printed margin plus the guards' excess over the worst drift, 3.7 MHz at the lower edge and 3.8 MHz at
the upper (see Using the macro).

The circuit is centred on its extracted core. The drawn blocks add about 300 fF a side of wiring and
gate capacitance that the schematic lacks. On the schematic every band therefore lies about 200 MHz
higher, and the varactor gates, with less fixed capacitance beside them, swing further. The schematic
column misses function_typical, tuning_coverage at ff_cold, oxide_voltage and oxide_range for that
reason alone. The extracted column is the sign-off. The model's coverage margin at ff_cold, 13.7 MHz,
is smaller than the trim bench's 27.8 MHz because the model reads the bands high there (by 0.2 to 1.2%
in the spot check), and its trim on model counts picks code 13 where the bench picks 12.

oxide_voltage reads 1.980 V at every corner at 1.98 V. The worst device there is the tail's enable
inverter, whose gate sits at one rail and drain at the other, so no figure can be lower at that
supply. The varactors, whose oxide this row was short on, now read 1.954 V at most in osc
(ss_cold_high, code 0, 0.3 V), printed as varactor_oxide_v, and 1.948 V in the project's row
oxide_range (see Oxide at the ends of the supply and temperature ranges). At tt the supply current is
4.88 mA at code 0, 5.69 mA at code 7 and 1.2 V, and 6.69 mA at code 15, because the tail current
follows the band code (3.0 mA at code 0, 100 uA a code step, 4.5 mA at code 15).

model_agreement now reads up to 1.40%, at ss_cold_high and code 0, against 0.84% at worst over four
corners before the tail followed the band code. The model reads code 0 high by 0.80% at tt and by
1.12 to 1.40% at the cold corners, and code 15 high by 0.27 to 0.42%. The pair's bench on its tail
runs at codes 0, 7 and 15, each at its own tail current, and the model interpolates between them.

The list signoff/pending, which CI prints, holds what is still open: the stretch row
temperature_drift, the plan's Kvco budget (below), and one block row at a crossing outside the
locked corners, which the record Crossings gives in full: the varactor block's own Q row reads 288.4
against 290 at tt, 1.98 V and -40 C. The rows tank_wiring_loss, model_startup and oxide_range are the
project's own. The first holds the bank and varactor wiring resistance of vco_top in the tank loss
that negative_conductance divides by. The second is the model row that the planted fault
tail_half_units must fail. The third reads the oxide at 1.98 V at both temperature ends at each
corner's process.

![Tuning curves at tt](doc/tuning_tt.png)

The tuning curves above come from the extracted core at tt (27 C, 1.8 V), from `make plots`, which runs
the frequency-run deck at 13 tuning voltages for five codes, each read by 25 ns from a kick near the
final swing. The steep part of the inversion-mode varactor's C-V lies between 1.0 and 1.45 V. There the
model bench gives |Kvco| up to 604 MHz/V at tt, 543 at ss_hot, 738 at ss_cold, 643 at ff_cold and 775
at ss_cold_high, each on code 0, above the plan's budget of 450 MHz/V (491 MHz/V at tt when code 0 drew
4.5 mA); the specification sets no limit on it, and signoff/pending keeps it open. The record Tuning
curves from the model (`make curves`) draws every code at each locked corner.

The transient and AC benches run on ngspice's KLU solver (the `[spice]` options of each configuration)
and the .noise decks on Sparse, since KLU stops .noise. The whole CI, `bash .ci/run` on a clean clone
of 774aa3f with HOME empty, took 22 min 53 s on this machine's 8 cores, against the 30 minutes that it
aims at: 16 min 41 s for the macro's benches, 4 min 36 s for its planted faults, and 1 min 36 s for the
set-up, the tests, the extraction and the four blocks' own configurations. Each configuration ended SIGNOFF PASS (vco, vco_pair, vco_tail,
vco_bank and vco_varactor), and its 150 figures lie within 0.1% of those of the whole run of 942ba34 on
Sparse. The datasheet, doc/datasheet.md, is written by `make datasheet` from the folders of that CI
run (copied into build/signoff), with `make curves`, `make inductor-q` and `make datasheet-records` of
this revision.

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
27 mV/us at most at the compared points. In the whole run of the table of results, model_agreement
reads 0.80% at tt, 0.64% at ss_hot, 1.22% at ss_cold, 1.12% at ff_cold and 1.40% at ss_cold_high, each
at code 0, and code 7 at 1.2 V, printed but not bound, 0.44 to 0.78%. The `make
curves` spot check at five points a corner stays within 1.43%, the largest at code 0 and 0.3 V. The settled macro at tt, code 7, 1.2 V
(`make settle`, 4 us, run before the tail's gate filters) runs 0.8% below the model, because the tank's
common-mode second harmonic, which the pure sine of the block benches lacks, rectifies a current through
the varactors that lowers the gate bias (see Settling of the varactor bias).

The model also prints its start-up margin, gm_ratio, at code 15 and 1.5 V, which the project's row
model_startup holds at 2.5 or more, and the least differential inductance that keeps that margin at
Q 10: 0.81 nH at tt and 1.22 nH at ss_hot, against the 2.5 nH used. The planted fault tail_half_units
draws the base segment of the tail's output branch with 16 fingers in place of 60, in the subcircuit
and the layout script together, so that code 15 carries about 2.3 mA in place of 4.5 mA; the model's
margin then falls to 1.79 at ss_hot, under its 2.5, in the fault run of the same CI. There the
transistors still oscillate at the compared points that the model presets (codes 7 and 15 at 0.9 V,
code 7 at 1.2 V), and the model leaves code 0 silent, so no transistor run is made there.

### Phase noise

The Leeson estimate (vco/leeson.py) is taken at the model's carrier at tt, code 8 and 1.225 V for
2.44 GHz, with the model's amplitude (0.471 V a side) and loaded Q (8.62). It is an estimate, because
ngspice has no periodic noise analysis. Its noise factor sums only the macro's own elements from
ngspice's per-element .noise, with Rael and Abidi's pair and tail terms from Physical processes of
phase noise in differential LC oscillators; the bench's own vtune feed is shorted. The .noise decks
run on the Sparse solver, since KLU, which the transient benches use, breaks .noise.

The figures come from the model bench at tt in the whole run of the table of results, with the four
core blocks extracted:

| Term at 1 MHz | dBc/Hz |
|---|---|
| tank, pair and tail (Leeson, noise factor 6.73) | -120.7 |
| tune node, 0.5 kohm feed with 7.9 pF (Kvco -466 MHz/V, 2.9 nV/rtHz) | -120.4 |
| varactor gates in common mode (418 MHz/V, 4.7 nV/rtHz) | -117.1 |
| tail current, AM to FM (62.8 pA/rtHz, df/dI_tail -12.2 MHz/mA) | -125.3 |
| total | -114.0 |

The estimate clears the plan's -113 dBc/Hz by 1.0 dB and the stretch row's -110 by 4.0 dB. Three
levers brought it there from -110.4 dBc/Hz:

- the tuning feed, from 0.35 x 1.9 um of res_high_po with 2.1 pF to 1.41 x 1 um (0.5 kohm) with
  7.9 pF, 4.1 ohm at the second harmonic, for 2883 um2 more MIM: the tune node's term went from
  -113.7 to -120.4 dBc/Hz;
- a third MIM on the gate bias, 5.8 pF in all (961 um2 more): the gates' term went from -116.6 to
  -117.1 dBc/Hz, which the record Design failures explains;
- the tail's mirror, reference and sense fingers at 7 by 1.4 um, twice the mirror's gate area (882 um2
  against 450), with df/dI_tail now taken from the pair's bench at the carrier's code and its own
  tail current (-12.2 MHz/mA, against -23.5 from the fixed tail): the tail's AM-to-FM term went from
  -117.1 to -125.3 dBc/Hz.

The vtune pin adds -129.7 dBc/Hz for each 1 nV/rtHz of noise on it at 1 MHz, falling 20 dB a decade,
so a loop filter with 10 nV/rtHz at the pin would add about as much as the macro itself. The gates'
term now sets the estimate.

### Temperature drift

`make drift-split` splits the drift bench's change from -40 to 125 C with the model, moving one
block's data at a time from cold to hot at the cold amplitude. In its run of this revision, at tt the
frequency at code 7 and 0.9 V falls 81.6 MHz: the varactor's C-V 69.8 MHz, the pair, tail and buffer
34.3 MHz, the bank nothing, the smaller amplitude when hot gives 19.8 MHz back, and the interaction of
the parts 2.6 MHz. The varactor's share is 79.1 to 87.7% at the five locked corners. Three attempts on
the varactor's gate bias are in the record Design failures; none was kept.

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

With the tail current following the band code, the whole run of the table of results gives, over the
same eight samples: tuning_coverage_mismatch 35.2 MHz at least (sample 5), function_mismatch 1.735 V
at least (sample 1), the supply current at code 7 and 0.9 V from 5.618 to 5.858 mA, and the frequency
there with a standard deviation of 0.46 MHz (2560.6 MHz mean, eight samples, n - 1 in the divisor).
The trim guards of Using the macro were derived after the fix, on this circuit.

## What the macro needs from its inductor

The inductor is outside the macro. `make inductor-q` runs negr at ss_hot with the tank's Q swept from
6 to 10, with the four core blocks extracted. Its run of this revision, with the tail current following
the band code, finds negative_conductance holding its 2.5 down to a Q of 7.49 at 2.44 GHz (2.515 at
7.54); code 15 keeps the 4.5 mA that start-up needs, and the least ratio is at code 15 and 1.5 V. The inductor must therefore hold a differential Q of at least 7.5 at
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
with 7.9 pF, the gate bias to 5.8 pF and the tail current to follow the band code. After those
changes the case at tt and 1.2 V was run again (`signoff sim tb/records.toml settle --corner tt --at
vtune=1.2`, extracted core). It settles at 2455.4 MHz and reads 7.6 MHz above that at 250 ns and
11.5 MHz at 50 ns. Inside the windows that the figures are read from, the last 20 cycles before 250 ns
(osc, function_typical) and before 50 ns (standing for the frequency runs), the gate, gate-bias and
tune means move by 0.08 mV and 0.25 mV, and over the last 500 ns by 0.42 mV, all within 1 mV (printed
by `python3 -m vco.settle` as bias_change_in_250ns_window_mv and bias_change_in_50ns_window_mv). The
other cases of the table were not run again. What the table means for the figures of CI:

- function_typical reads 2.463 GHz at 250 ns and settles at 2.455 GHz at tt, still inside 2.40 to
  2.48 GHz.
- The trim, tuning_coverage and band_overlap rest on the band edges at 0.3 and 1.5 V, where the C-V is
  flat and the bias moved by 2.5 mV at most in the table: their early readings lay within 0.6 MHz of
  settled at tt.
- The drift bench reads code 7 at 0.9 V. At ss its 125 C reading lay 14.4 MHz above settled while its
  -40 C reading was settled, so the settled drift at ss is larger than the figure that CI gives;
  temperature_drift is a stretch row, missed either way.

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
| tt | 1.920 V | 1.765 V | 1.894 V | 1.730 V |
| ss_hot, ss_cold, ss_cold_high | 1.948 V | 1.771 V | 1.923 V | 1.731 V |
| ff_cold | 1.885 V | 1.749 V | 1.863 V | 1.722 V |

The table gives the varactors' figure, varactor_oxide_v, from the oxide bench of the whole run in the
table of results (extracted core). The three ss corners share their process and passives, so the
bench, which sets its own supply and temperature, gives them the same figures. The row's own figure,
the largest over every device, is 1.980 V in each case: the tail's enable inverter, whose gate sits at
one rail and drain at the other (xdut.xtail.xm29 or xm55). The row is met at every corner.

The mend was the tail current that follows the band code. Before it, with 4.5 mA at every code, the
bench read 2.017 V on the varactors at ss_cold_high and 1.985 V at tt (code 0, 0.3 V, -40 C), and osc
read 2.015 V at ss_cold_high, code 0 and 0.3 V (xdut.xvaractor.xm0), the case that the mend was sized
on. With 3.0 mA at code 0, osc reads 1.954 V there. A gate bias that follows the amplitude was not
used: a detector slow enough to keep 1 MHz off the gates would still be settling when osc reads the
oxide, and a fast one passes the tail's noise to the gates.

At ss_cold_high, code 0 and 0.3 V, longer runs of the same deck (ngspice outside the benches, before
the mend) showed that 40 ns is enough: run for 150 ns, the reading was the same over every 20 ns window
that ends at 30 ns or later, and at the other cases, run for 100 ns, the envelope moved by less than
0.3% after 10 ns. A corner takes about a minute of one core, against about two minutes for one 250 ns
osc run.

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
| en | input | CMOS | 1 turns on the tail and the buffer sinks; 0.1 pF to vss inside. iref must flow for at least 1 ms before en rises. The tail mirror's gate is fed through 2.2 Mohm with 10.8 pF, so with iref applied together with en, or at power-up with en high, the macro does not start within 200 ns. |
| iref | input | 100 uA sunk | reference current from the chip's bias. iref must flow for at least 1 ms before en rises. The tail mirror's gate is fed through 2.2 Mohm with 10.8 pF, so with iref applied together with en, or at power-up with en high, the macro does not start within 200 ns. |
| vtune | input | 0.3 to 1.5 V | fine tuning, higher vtune gives lower frequency; 0.5 kohm and 7.9 pF inside; sinks the varactors' rectified current, about 0.7 uA at tt, code 7 and 1.2 V; -129.7 dBc/Hz at 1 MHz for each 1 nV/rtHz on it |
| b3..b0 | input | CMOS | band code, b3 the MSB, code 15 the lowest band. Each bit also switches its share of the tail current; its driver sources about 13 uA when high (the tail's switch divider and the bank's gate divider) and sinks about 9 uA when low |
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
A die can count on the two margins that the trim prints plus the guards' excess over the worst drift,
3.7 MHz at the lower edge and 3.8 MHz at the upper, and on no more.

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
