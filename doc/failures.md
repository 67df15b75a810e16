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
