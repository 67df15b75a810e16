# Design failures

Each note gives what failed, its cause and the fix.

## Tank inductor coupled the wrong way

The first negr run found no resonance between 1.5 and 3.5 GHz, because the tank's susceptance stayed
inductive. The second half of the centre-tapped inductor was written from the tank node to the centre tap,
so in the differential mode its current ran against its dot and the mutual inductance subtracted. The
differential inductance was 0.83 nH instead of 2.5 nH. The second half is now written from the centre tap
outward, and the negr bench resonates where the frequency plan puts it.

## Band set from the small-signal resonance landed 190 MHz high

The fixed MIM was first sized so that the negr bench's ac resonance put code 7 at 1.2 V near 2.40 GHz.
The osc bench then oscillated at 2.61 GHz. The varactor gates swing 0.3 V about their bias, and over
that swing the inversion-mode C-V averages well below its small-signal value, while the pair's
capacitance also falls at full swing. The fixed MIM was resized on the large-signal frequency runs of
the trim bench (16 units of 68 fF a side), which put code 7 at 1.2 V at 2.426 GHz at tt.

## Gates held at a rail read above 1.98 V at ff_cold

oxide_voltage read 1.996 V at ff_cold, code 15, vtune 0.3 V. The bank switches' Cgd carried tank ripple
onto their gates, which were tied straight to the bit pins, so the bias puller on the same pin saw
1.98 V plus 16 mV. Fixing that moved the worst case to the tail's enable inverter, because the cascode
gate carried the tail node's second harmonic through the transmission gate onto en. The switch gates of
each bit now sit at 0.95 vdd behind a 20k/380k divider with 0.5 pF, and the tail's switch gates hang on
en and en_b through 20 kohm with 0.1 pF each. The oxide measurement also counted gate-to-bulk on any
device whose name held "sw", which took in the tail's nbias switch. It now counts gate-to-bulk only
for varactors and the bank units' switches. The worst reading is now the enable inverter at exactly
1.980 V.

## Trim guard at the upper edge too small

tuning_coverage failed at ff_cold by 7.4 MHz. The trim took a 5 MHz guard for the upper edge, but the
trim bench's own supply and temperature runs showed f(0.3 V) falling by up to 14.1 MHz when hot, so the
procedure picked code 14 where code 13 had 13 MHz to spare. The upper guard is now 16 MHz, from the
worst drift seen over all corners and samples. The lower guard of 55 MHz covers the 50.9 MHz seen at ss.

## Sizing that read 3.0 where negr read 2.71

The sizing script put the first pair at a start-up ratio of 3.0 at ss_hot, code 15, 1.5 V, while the
negr bench measured 2.71 on the same circuit. The script took its gm from tables swept with the source
on the substrate, while the pair's sources sit on the tail node about 0.5 V above it, and it estimated
its own resonance at 2.11 GHz where negr found 1.96 GHz, with the other losses assumed at 20% of the
inductor's. The tables are now swept at a source-to-bulk voltage of 0.5 V with the pair's 6.7 um finger,
and the script takes the resonance and the other losses (16% of the inductor's) from the negr bench at
the sizing case. It now reads 3.16 for the drawn pair where negr reads 3.22.

## Fewer, longer fingers changed the pair's model bin

Going from 12 fingers of 20.1 um to 40 fingers of 6 um at the same width raised negr's small-signal
resonance at ss_hot, code 15, 1.5 V from 1.96 to 2.04 GHz and its ratio from 2.71 to 3.20, far more than
the smaller gate resistance explains. The kit bins nfet_01v8 by finger width, and the two widths fall in
bins with different capacitance. The large-signal bands moved much less, because the pair's
capacitance over a full swing is set mostly by its triode part. The pair was re-sized and the bands
re-centred on the frequency runs, not on negr's small-signal resonance.

## Per-finger extraction made the whole macro three times slower

With only the pair drawn, the osc bench took 56 s of CPU a run against 20 s on the schematic, because
Magic writes every finger as its own device (100 for the pair, 1104 for the varactors). layout/merge.py
now writes each set of identical parallel fingers of the extraction once, with m, and signoff/vco.toml
simulates that netlist, which signoff checks against the schematic. m scales every element of the
kit's model, its mismatch term included, so the merged netlist gave the same figures as Magic's to
eight digits on the varactor bench.

## Extraction took a fifth of every band's span

With the four blocks drawn, the bands at tt fell by about 220 MHz and each code's span between 0.3 and
1.5 V shrank from 152 to 208 MHz to 117 to 149 MHz, which left too little span for 80 MHz of band and
the 70 MHz of edge drift that the trim guards against. The drawn varactor gates carry about 300 fF a
side of fixed capacitance (poly over the n-well, gate straps over the tune wiring), which dilutes the
varactor's swing behind the coupling MIM. The coupling grew from four to six MIMs a side, so the path's
capacitance change over the tuning range grew by half, and the fixed MIMs went from 14 to 2 to
re-centre code 7 at 1.2 V. The gate swing at 0.3 V rose to 0.31 to 0.34 V for a 0.5 V tank swing,
above the 0.3 V first budgeted, and oxide_voltage was checked again at every corner.

## The varactor block's own Q row missed by 1.2

With six coupling MIMs of 16.45 um a side, the varactor path's Q at 1.5 V read 288.8 at ff_cold against
the block row's 290, because a larger coupling passes more of the varactor's own loss to the tank. The
coupling MIMs were reduced to 16.0 um, which costs about 4% of the span, and the row reads 298 there.

## Bank loss at code 0 doubled in extraction

The bank's conductance at code 0 rose from 97 to 188 uS a side at tt once drawn. The 120 kohm bias
resistors of each unit carry their own capacitance along their length, while the kit's model puts it
at the two ends, so the drawn resistor is a lossy line whose loss does not fall with its length. Code 0
is the lightest load of the tank, so negative_conductance keeps its worst case at code 15, and no fix
was made.

## Oxide voltage 1.981 V at ff_cold, on the enable inverter

With the tail extracted, oxide_voltage read 1.982 V at ff_cold, first at the enable inverter's pfet and,
once the rails were reordered, 1.981 V at its nfet. Both have a gate at en, 1.98 V against a rail, so any
ripple on en or en_b is stress. The cascode gate ripples about 50 mV at twice the oscillation frequency,
and reached en_b through 3.3 fF of neighbouring rail, and en through the 2.3 fF of the en_tg filter
resistor and the switch-gate wiring; en is driven through the chip's 1 kohm and rippled 0.9 mV peak to
peak. The gate channel's rails were reordered so that en_b lies beside vdd rather than the cascode gate,
and en and en_b each got 0.1 pF of MIM to vss. oxide_voltage reads 1.980 V at ff_cold again
(`signoff sim signoff/vco.toml osc --corner ff_cold --samples 0`, extracted).

## Varactor gate-to-well stress at 1.98 V and 125 C, at a crossing

At ss with 1.98 V and 125 C, a crossing and not a locked corner, the varactor gates dip 0.45 V below
their bias of 2vdd/9 at code 0 and 0.3 V, so the gate to n-well voltage reaches 1.996 V (1.984 V at tt,
1.98 V, -40 C). Raising the bias to 4vdd/17 from seventeen segments of 20.75 um moved it up 26 mV, but
the varactor block's Q row at 1.5 V fell from 298 to 288.99 at ff_cold, against its 290, because the
gates sit less far into inversion at the top of the tuning range. The bias stays at 2vdd/9. The
mend is the tail current that follows the band code, 3.0 mA at code 0 to 4.5 mA at code 15: the same
case reads 1.930 V at ss, 1.98 V, 125 C and 1.924 V at tt, 1.98 V, -40 C (make crossings, extracted
core).

## Varactor charge balance read from a short run

The model's varactor bench first drove its block for ten cycles from the operating point and took the
devices' mean currents from the tune and supply ports, to preset the gate bias and the tune node by
charge balance. At 1.2 V and 0.6 V of swing the balance then put the gate bias 290 mV high and did not
converge. When the swing starts, the gates keep their charge while the nonlinear varactor shifts their
mean by up to 14 mV, and the 2 kohm feeds take about 12 ns to restore it, so the short run read that
restoring current as a device current. The gates are now held at the gate bias through 200 ohm while
the swing builds and let go before the admittance is read.

## Tune node held by an ideal source

With the gates fixed, the bench still held the tune node with an ideal source, which removed the
ripple at twice the oscillation frequency that the tune node carries behind its 2.1 pF. The whole-macro
runs preset from that balance drifted by 100 to 400 mV/us at the tune node. The tune node is now held
through 200 ohm as well and let go with the gates, and the drift fell to about 20 mV/us at tt.

## Devices' mean currents read before the hold had settled

With both holds at 200 ohm, the currents read over the last four held cycles of a 15-cycle hold still
held the decay of the charge that the swing's start had left, since the tune node's hold has a time
constant near 3 ns. The balance moved the gate bias by up to 80 mV. The hold now lasts 30 cycles, and
the mean that the currents tend to is taken from three successive windows by Aitken's extrapolation.
The devices then draw under 0.1 uA, and the gate bias balances within 3 mV of the divider's own level.

## Planted tail fault with the mirror halved alone

A planted fault that halved only the tail mirror's units in vco_tail and its layout script failed
extraction, because the layout script places the cascodes over their mirror units, so 90 cascode
fingers over 44 mirror fingers shorted tail to iref. The planted slip halves the output branch, mirror
and cascode together, which a designer sizing the tail for 2.25 mA would draw, and then LVS matches.

## Model stopped on a point that does not oscillate

Under that fault the model raised an error at ss_hot, because at some codes and tuning voltages the
pair's large-signal conductance no longer beat the tank's loss at the least amplitude of its grid,
0.2 V. A crash catches no fault. The pair bench now starts at 0.1 V, the model marks a point that does
not start as nan, and the model bench prints what it can, so the fault run ends with gm_ratio at 1.72
and the transistors still oscillating.

## Temperature drift, three attempts on the varactor gate bias

The drift bench reads code 7 at 0.9 V from -40 to 125 C, against the specification's 1.5% (a stretch
row). The model's split of it (`make drift-split`, extracted core) gives, at tt, 75.0 MHz of fall in
all: the varactor's C-V 67.3 MHz, the pair's, tail's and buffer's capacitance at a fixed amplitude
34.1 MHz, the smaller amplitude when hot 23.9 MHz back, the bank nothing. The varactor's threshold
falls by about 1.5 mV/K, so with a fixed gate bias it inverts further when hot. Each attempt below
moves the gate bias with temperature. They ran on the schematic (`--schematic --samples 0`), whose
2vdd/9 divider reads 3.17% at tt, 3.57% at ss and 2.85% at ff_cold, in a branch of their own with the
drift, split, varactor_cv, trim and osc benches. None was kept, and the row stays pending at 2.86%.

- A diode-connected pfet_01v8 at the top of a five-segment divider raised the gate bias by 0.8 mV/K.
  Drift 2.24%, 2.74% and 1.81%. The tap passed only 40% of the diode's slope, and the varactors'
  oxide stress at ss, 1.98 V and -40 C rose by 34 mV.
- A pfet diode and an nfet diode in series, with gbias at the nfet's source, raised it by 2.1 mV/K.
  Drift 0.97%, 1.16% and 0.85%, so the row was met on the schematic, but the bias followed the supply
  at 0.7 V/V and at 1.98 V and -40 C lay up to 80 mV lower, which raised the oxide stress there by
  86 mV (2.153 V at ss), and the code-15 lower edge drifted most at 125 C instead of -40 C.
- A long pfet whose Vsg a divider multiplies by 1.3 raised the bias by 1.9 mV/K while holding it at
  0.44 V or more at 1.98 V and -40 C. Drift 1.12%, 1.31% and 0.93%, with less oxide stress than
  2vdd/9 at ff_cold, tt and ss at 1.98 V and -40 C (1.991, 2.024 and 2.060 V on the schematic). The
  bias must still rise 0.31 V to 125 C at 1.98 V, and the code-15 lower edge rises with it, so the
  trim margin at tt fell from 19.7 to 8.3 MHz. Its sink mirror put 15.6 nV/rtHz on the gate bias at
  1 MHz against 6.5, which would take the gates' FM term of the phase-noise estimate from -116.7 to
  about -109 dBc/Hz, past the stretch limit by itself, and the block drew 10.9 uA instead of 5. Keeping it would also need the trim guards re-derived over the
  corners, crossings and samples, the trim rerun there and the varactor redrawn.

## Phase noise set by the tail's reference flicker

The first Leeson estimate read -96.8 dBc/Hz at 1 MHz from 2.44 GHz at tt, against the specification's
-110 (a stretch row). Its AM-to-FM term, -97.0 dBc/Hz, set it almost alone: the tail carried
862 pA/rtHz at 1 MHz, 97.6% of it the reference device's flicker multiplied by the 45:1 mirror, and the
model's df/dI_tail is -23 MHz/mA. The thermal, tune and gate terms come to -111.7 dBc/Hz together, so
the tail had to reach about 100 pA/rtHz. Two attempts were made on the tail's schematic, with the pair,
bank and varactors extracted.

- The mirror gate was fed from the reference through 2.2 Mohm with 10.8 pF (a corner near 6 kHz), the
  mirror, reference and sense went from 0.5 to 1 um fingers at the same W/L, which quarters the mirror's
  own flicker power, and the cascode gate was fed through 440 kohm with 5.4 pF, because with the mirror
  gate filtered, noise on the cascode gate reached the tail through the mirror's 1.1 mS output
  conductance (203 pA/rtHz with the mirror filter alone). The cascode's turn-on gave a third of the
  mirror's channel charge to the filtered gate, which held the tail 14% high for about 100 us, so a
  90 um by 1 um nfet on the mirror gate, its source and drain on en_b, takes the charge back as en_b
  falls. The estimate read -110.7 dBc/Hz with 83 pA/rtHz of tail noise, but the dummy carried the
  mirror gate's ripple onto en_b, and the enable inverter read 1.981 V of oxide stress at ff_cold.
  Not kept.
- The dummy's source and drain were moved to a node of their own, fed from en_b through 10 kohm.
  The ripple on en_b fell from 1.0 to 0.14 mV peak to peak and the enable inverter reads 1.980 V
  again. The charge now comes back over about 8 ns, so the tail runs 4.3 to 4.6% above its final
  current 10 ns after enable. Kept, and drawn: the tail grows from 81.4 x 41.8 um to 130.1 x 108.4 um
  for nine 30 um MIMs and 2650 um of res_high_po. With it extracted, the model bench at tt reads
  -110.4 dBc/Hz, with 84 pA/rtHz of tail noise.

## Gate-bias decoupling short of 2 dB on the gates' FM term

The gates' term of the Leeson estimate was to fall by 2 dB along with the tuning feed's. At tt on the
extracted core (`python3 -m vco.leeson`, with its made-up model inputs) it read -115.4 dBc/Hz at
1 MHz, and ngspice's per-element noise put 86% of the gates' common-mode noise in the gate-bias
divider, most of it from the two segments under the tap, 7% in the gate feeds and 7% in the tuning
feed. With the 0.5 kohm tuning feed in place, one, two, four and eight more 31 um MIMs on gbias (1.9 to
15.5 pF) took the term down by only 0.6, 1.2, 1.8 and 2.3 dB, in runs of the extracted netlist with the
MIMs added. A stiffer gbias passes more of each gate feed's own noise to its gate, so the feeds' share
rose from 7% to 57% with eight MIMs. Shorter gate feeds would be quieter, but they set most of the
varactor path's loss. At 1.0 um instead of 1.9 um, path_q at 1.5 V fell from 299 to 219 at ff_cold in
the varactor_cv deck. One 1.94 pF unit was kept, in the free slot of the new tune capacitor row, and
the term now reads -116.4 dBc/Hz, 1.0 dB below where it started.

## Varactor oxide still 1.983 V with 3.75 mA at code 0

The band bits first switched 15 of the tail's 90 mirror fingers, so that code 0 carried 3.75 mA and
code 15 kept 4.5 mA. osc at ss_cold_high (ss, 1.98 V, -40 C, passives high), code 0 and 0.3 V, with
the tail from its schematic and the pair, bank and varactors extracted, read 1.983 V on the varactors
against 2.015 V at 4.5 mA. At code 0 the swing falls only about as the square root of the tail
current (buffer_vpp 2.16 V at 4.5 mA, 1.98 V at 3.77 mA), so the 17% cut took 32 mV off. The base is
now 60 fingers, 3.0 mA, and b0 to b3 add 2, 4, 8 and 16 fingers, 100 uA a code step, which also
keeps every run of the mirror row even. The same run then read 1.937 V on the varactors.

## Bit inverter at 1.981 V without its decoupling

With the switch gates on their 10k/190k divider, its shunt then returned to vss, and no capacitors on
the bit pin or bit_b, osc at ff_cold, code 0 and 0.3 V read 1.981 V on the pfet of b3's inverter, its
gate at 0 V and its drain at vdd. The bit pin and bit_b now have 0.1 pF each, as en and en_b have, and
the divider returns to the bit pin, so that its 10 uA moves both the pin and bit_b about 10 mV off the
rails.

## Segment cascode gates floating while disabled

The ss_cold tail bench showed each switched segment's cascode gate at 0.5 V before enable. With en
low, cas_gate is pulled to vss, which turns off the segment's pass pfet, and the segment's pulldown
is off while its bit is 1, so the gate floated and the cascode conducted a few uA. Each segment now
has a second pulldown on enb_tg, as cas_gate has. The same waveform showed the segments' gates
following cas_gate about 4 ns late at ss_cold, because the pass pfet conducts only once cas_gate is
past its threshold, so the pfet went from 2 to 4 um and an nfet on the bit pin now passes the low
part of the rise.

## Tail current after enable 9% under its settled value at ff_cold

With the mirror's gate area doubled and the kick device scaled with it to 18 fingers of 7 um by
1.4 um, the extracted tail bench read the current 250 ns after enable 8.1 to 8.7% below its settled
value at ff_cold and 6.9% below at ss_cold_high, code 0. The mirror gate's filter capacitors were
not doubled, so the same share of mismatch between the charge that the mirror gives back and the
charge that the kick takes moves the gate further, and the segments that a code leaves off give back
nothing. The osc bench reads the oxide at that time, so the reading at code 0 would have been
taken about 7% under the settled current. The kick is now 10 fingers, sized for code 0 at the cold
corners: 250 ns after enable the tail lies 1.6 to 3.7% above its settled current at code 0 and 1.0
to 9.1% above at code 15 over tt, ss_hot, ff_cold and ss_cold_high.

## Whole run past 30 minutes with the fifth corner and the segmented tail

`signoff run signoff/vco.toml` took 28 min 48 s on the 8 cores with the fifth corner and the tail
whose current follows the band code (spec 1380 s, faults 347 s), which with the blocks' runs, the
tests and the set-up would have put CI past 30 minutes. A profile of 30 ns of the osc deck at tt
(ngspice outside the benches) took 11.3 s, 3.4 s with the bank and tail from their schematics: their
extracted res_high_po segments (600 in the bank, 164 in the tail) and 3500 parasitic capacitors set
most of it. The transient and AC benches now run on ngspice's KLU solver, which took the same 30 ns in
9.2 s and read the same frequency within 4 kHz, and the .noise decks of the Leeson estimate include a
copy of the header without KLU, since KLU stops .noise. The spec stage then took 1001 s and the
faults 276 s, and the clean-clone CI 22 min 53 s.
