# Design failures

Each note gives what failed, its cause and the fix.

## Tank inductor coupled the wrong way

The first negr run found no resonance between 1.5 and 3.5 GHz, because the tank's susceptance stayed
inductive. The second half of the centre-tapped inductor was written from the tank node to the centre tap,
so in the differential mode its current ran against its dot and the mutual inductance subtracted. The
differential inductance was 0.83 nH instead of 2.5 nH. The second half is now written from the centre tap
outward, and the negr bench resonates where the frequency plan puts it.
