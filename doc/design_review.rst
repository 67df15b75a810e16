Design review
=============

The architecture was read against the specification before any circuit was drawn, by working concrete
cases at the worst corner with real loads and parasitics. Each fault that could be shown is listed
below with its failing case, its severity, the fix taken and the test or run that covers it. No limit was
eased to close a finding.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ss_hot (res and cap high), code 15, vtune 1.5 V resonates near 2.1 GHz, where the inductor alone
       loses about 6.1 mS a side and the switches and varactor channels add the rest. A pair sized on the
       inductor's 5.2 mS at 2.44 GHz for a ratio of 3 gives only 1.8 to 2.3 there.
     - Blocks negative_conductance
     - The pair is sized for a ratio of 3 on the whole tank loss at that case, and takes about 12% of the
       tank capacitance. The tail may rise to 4.5 mA.
     - negative_conductance at every corner, codes 0 and 15, vtune 0.3 and 1.5 V. The sizing script prints
       the ratio at the sizing case.
   * - 2
     - With the varactor gate at 0.3 V, pfet_01v8 inverts near vtune 1.1 to 1.5 V, so f(0.3 V) and f(0.9 V)
       differ by only about 14 MHz, Kvco peaks near 450 MHz/V and code 0 tops out 40 MHz above 2.48 GHz at
       cap high.
     - Costs coverage margin
     - The frequency plan is set on the band edges f(0.3 V) and f(1.5 V). Code 0 at 0.3 V is planned at
       2.70 GHz or more and code 15 at 1.5 V at 2.21 GHz or less. Varactor L is at most 0.18 um and the gate
       bias is at its oxide-limited minimum.
     - tuning_coverage, band_overlap and function_typical (code 7 at 1.2 V), and the varactor C-V block
       bench.
   * - 3
     - A varactor path of 20% of the tank spans at most 146 MHz a code, about 116 MHz in practice, against
       133 MHz needed for coverage, so the trimmed margin is about -17 MHz.
     - Blocks tuning_coverage
     - The varactor path takes 17 to 33% of the tank over the tuning range.
     - tuning_coverage and tuning_coverage_mismatch.
   * - 4
     - At ff_cold and 1.98 V, f(1.5 V) rises 37 to 54 MHz while f(0.3 V) moves at most 3 MHz. One symmetric
       guard band puts the trimmed code about 25 MHz off centre.
     - Costs coverage margin
     - The trim procedure takes a guard band for each edge, from the characterised drift.
     - tuning_coverage, and trim tests with unequal guard bands in both orders.
   * - 5
     - A 1 mV tank .ic drives current through the inductor's series resistance and rings out near 10 mV,
       and an imbalance set while the tail is off decays in 1.3 ns. A deck that never starts reads a t90
       near 0.
     - startup_time measures the wrong case or passes falsely
     - The kick is a 50 ps bench current pulse at 10 ns, after the tail is on, with a charge of 1 mV times
       the differential tank capacitance. t90 has no value when the final envelope is below 100 mV.
     - startup_time, and a measurement test on a waveform that never starts, which must fail.
   * - 6
     - A frequency run from enable needs about 90 ns, which would put the trim and band runs at 4 to 8
       CPU hours.
     - CI over its time
     - Frequency runs start enabled from the operating point with a kick near the final amplitude, last
       25 ns and share one ngspice session a bench.
     - The CI wall time and the osc simulation rate recorded in the overview pullrange-vco.
   * - 7
     - At ff_cold, code 15, a bank switch whose source sits at vss ripples about 13 mV, which lifts |Vgd|
       to about 1.99 V. Floating the on switch at the off level instead halves its gate drive at ss_hot.
     - Blocks oxide_voltage or costs start-up margin
     - Each bank unit is MIM, switch, MIM. The switch nodes are biased near 0.1 V when the bit is on and
       near vdd/2 when it is off.
     - oxide_voltage at ff_cold with code 15, and negative_conductance at code 15.
   * - 8
     - A gate held at the 1.98 V supply reads 1.9800 V plus microvolts of ripple, which fails a limit of
       1.98 V by noise.
     - Blocks oxide_voltage by noise
     - oxide_v is rounded to 1 mV and names the worst device.
     - oxide_voltage, and a measurement test with a gate held at exactly 1.98 V.
   * - 9
     - At tt, code 7, 0.9 V, up to 110 fF of wiring on the tank, left out of the model, costs 1.6% of the
       2% allowed for model agreement.
     - Costs most of the model margin
     - The model reads every other tank capacitance from an ac bench on the netlist that the transistor
       runs use.
     - model_agreement, once the model is built. It stays on the pending list until then.
   * - 10
     - At ss_hot, code 15, 1.5 V the whole tank loss gives Rp_half of 147 ohm, so the swing is 0.33 V a
       side, below the 0.35 V floor first budgeted.
     - Costs margin
     - The swing budget is 0.30 to 0.50 V a side, and the model's amplitude will come from the whole tank
       loss at each code and vtune.
     - buffer_swing at code 15 and 1.5 V.
   * - 11
     - The tank's wiring to the bank, the varactors and the pair carries the circulating current. Ten
       squares of met4 (0.47 ohm a side) at ss_hot, code 15 add about 1.7 mS to a loss of about 8.4 mS, so
       a ratio that reads 2.6 without them is about 2.2 on silicon.
     - Blocks negative_conductance on silicon
     - vco_top holds series wiring resistors for the pair, bank and varactor branches, from squares and the
       met4 sheet resistance. negr splits the pair from the rest of the tank at the pair's wiring
       resistors, so the bank and varactor wiring counts as tank loss.
     - negative_conductance, whose tank loss includes the wiring resistors, and the project's own row
       tank_wiring_loss, which fails if the bank and varactor wiring carries none of that loss (4.3% of it
       at ss_hot, code 15, 1.5 V on the schematic).
   * - 12
     - If a reset between runs drew the kit's mismatch terms again, the trim's 32 tester counts would come
       from different dies and the picked code would never be checked on the die it was picked for. The
       case did not occur: ngspice-45 on this machine kept the same mismatch draw across alterparam and
       reset with a fixed seed.
     - None found, guarded
     - The trim bench runs the first tester point again in its second ngspice session, after the code has
       been picked, and fails unless the frequency is identical.
     - tests/test_mismatch_reset.py, and tuning_coverage_mismatch through the trim bench's repeat check.

Review of the first landing
---------------------------

The circuit that first met every transistor row on the schematic was reviewed again for what the
tables could not show. Each finding is listed under its title, with the fix taken and the test or run
that covers it. Figures marked extracted come from the four core blocks drawn by layout/ and extracted
by Magic, the others from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 30 28 28

   * - Title
     - Failing case
     - Fix
     - Covered by
   * - gate-resistance noise
     - The pair's 12 fingers of 20.1 um put 44.9 ohm of gate resistance behind a gm of 30.7 mS at tt, so
       gm*R_G was 1.4 and the gate resistance's thermal noise reached the drain at 1.4 times the channel's
       own.
     - 48 fingers of 6.7 um a device, each gate contacted at both ends: R_G is 6.0 ohm typical and
       gm*R_G 0.19 at tt. The sizing bounds gm*R_G at 0.2 and prints it for the pair as written.
     - tests/test_sizing.py, which refuses the first pair and passes the drawn one, and vco/sizing.txt
       (make sizing).
   * - start-up margin before extraction
     - negative_conductance read 2.71 at ss_hot, code 15, 1.5 V while the sizing script read 3.00 there,
       because the script assumed other losses of 20% of the inductor's and took gm from tables swept
       with the source on the substrate.
     - The sizing takes the resonance and the bank, varactor, buffer and wiring losses from negr at the
       sizing case (16.4% of the inductor's on the schematic before the pair was drawn, 19.2% on the
       extracted core now), and the tables are swept at a source-to-bulk voltage of 0.5 V. The pair was
       widened to 321.6 um at 0.15 um on the 4.5 mA tail that the plan allows: negr read 3.22 on the
       schematic before the pair was drawn, and reads 3.20 extracted in the whole run of this revision.
     - negative_conductance at every corner, and the sizing report's own comparison of the tables with
       negr.
   * - inductor Q over temperature
     - The tank's series resistors are ideal, so Q stays 10 from -40 to 125 C, while a top-metal spiral
       with tc1 of 3.5e-3/K loses a quarter of its Q at 125 C.
     - The inductor is outside the macro, so the overview pullrange-vco states the Q that it needs, in
       its section What the macro needs from its inductor: negr at ss_hot holds 2.5 down to Q 7.5 at
       2.44 GHz and 125 C on the extracted core, which is Q 10.1 at 27 C for such a spiral.
     - make inductor-q (vco/inductor.py), outside CI.
   * - tuning-port noise
     - A 20 kohm series feed on vtune gave 12.9 nV/rtHz at the tune node at 1 MHz, and the undecoupled
       gate-bias divider 25.4 nV/rtHz at its node.
     - The series feed of vtune and both gate feeds are 2 kohm of res_high_po, and the gate-bias
       divider is decoupled by two MIMs of 31 x 31 um. At 1 MHz and tt the tune node now reads 6.8,
       a varactor gate 7.2, the gate difference 9.7 and the gate bias 6.3 nV/rtHz (extracted), against
       12.9, 9.9, 13.6 and 25.4 nV/rtHz before (schematic).
     - make noise (tb/noise.spice), outside CI.
   * - varactor bias settling
     - Once the tank swings, a mean current of about 0.3 uA a side, rectified by the varactors from the
       tank's common-mode second harmonic, flows from the gate-bias divider out through vtune, so the
       gate bias sinks by up to 30 mV with about 1 us.
       In the steep part of the C-V, function_typical read at 250 ns lies 14.1 MHz above the settled
       frequency at tt, and a 50 ns reading, which stands for the 25 ns frequency runs, up to 22.1 MHz.
     - The divider stays: sixteen times its current would settle it within 250 ns, but takes the
       supply current at tt past the plan's 6.3 mA. The overview pullrange-vco gives, in its section Settling of the varactor bias, from 4 us runs with the core
       extracted at each locked corner, how far each CI figure lies from the settled one:
       function_typical settles at 2.441 GHz at tt, inside the band; the band edges at 0.3 and 1.5 V,
       on which the trim and the coverage rows rest, lie within 0.6 MHz of settled; the drift bench's
       125 C reading at ss lies 14.4 MHz high. Over the last 500 ns of every run the gate, gate-bias and
       tune means move by less than 1 mV (0.83 mV at most).
     - make settle (tb/settle.spice and vco/settle.py), outside CI.
   * - trim guard from crossings
     - At ff with res and cap high, 1.98 V and -40 C, the picked code's upper edge fell 17.1 MHz from the
       tester reading, against an upper guard of 16 MHz taken from the locked corners only.
     - make guards runs the trim bench at the four locked corners, the four process and passive
       crossings and the eight samples, and each guard of vco/trim.py is the worst drift there plus
       4 MHz, with a comment that names where it comes from. On the extracted core the lower edge rises
       by up to 70.5 MHz (ss with res and cap high, to 1.98 V and -40 C) and the upper edge falls by up
       to 15.0 MHz (tt, sample 8, to 1.62 V and 125 C), so the guards are 74 and 19 MHz.
     - tests/test_trim.py, which holds a die whose edge reads just inside each guard and checks that the
       guards exceed the characterised drift; tuning_coverage and tuning_coverage_mismatch.
   * - bench and code hygiene
     - osc saved every node; idd_ma added the reference current twice; the kick was sized on a tank
       capacitance 20% low at code 15; vco/measure.py held three jobs; the block benches ran through a
       corner header of the project's own.
     - osc saves the tank, buffer, enable and supply current in osc.raw, and every node once for
       oxide_v, which vco/measure.py deletes after reading it; idd_ma counts the reference once; the
       kick is sized from the code and vtune of the run (tb/drive.spice); vco/raw.py reads, vco/netlist.py
       flattens and vco/measure.py measures; each block bench is the row of its own analog configuration
       in signoff/, run by signoff.
     - tests/test_measure.py, and the four block configurations' sign-off runs.
   * - crossings
     - The locked corners leave out slow and cold, fast and hot at low supply, and passives set
       against the transistors. At ff with res and cap high, 1.98 V and -40 C the trim's upper guard of
       16 MHz was short by 1.1 MHz, and at the crossings at 1.98 V the enable inverter read 1.982 V and
       the varactors up to 1.996 V of oxide stress.
     - The trim guards are taken from the crossings too (see trim guard from crossings), and en and
       en_b are decoupled by 0.1 pF each, so the enable inverter reads 1.980 V there. Two misses are
       kept, with their reasons, in the record Crossings and in signoff/pending: the varactors' oxide
       at code 0 and 0.3 V with 1.98 V on a slow or typical die (1.996 V and 1.984 V), and the varactor
       block's own Q row at tt, 1.98 V, -40 C (287.7 against 290). Every other row is met at all six.
     - make crossings, outside CI, written up by corner and bench in the record Crossings.
   * - coverage margin after extraction
     - With the four blocks drawn, the bands at tt fell by about 220 MHz and each code's span between
       0.3 and 1.5 V shrank from 152 to 208 MHz to 117 to 149 MHz, too little for 80 MHz of band and
       the 70 MHz of lower-edge drift that the extracted core shows.
     - Six coupling MIMs of 16 um a side instead of four, and two fixed MIMs instead of fourteen,
       re-centred code 7 at 1.2 V on the extracted core, and the trim guards were taken again from it.
       In the whole run of this revision (``signoff run signoff/vco.toml``, extracted),
       tuning_coverage reads 21.4 MHz at worst (ff_cold), tuning_coverage_mismatch 31.2 MHz (tt,
       sample 5), band_overlap 88.5% and negative_conductance 3.20, so the aim of 20 MHz holds at every
       corner and sample. Before the tail's gates were filtered, sample 8 read 17.2 MHz there, limited
       by the lower edge of code 10.
     - tuning_coverage, tuning_coverage_mismatch and band_overlap with the four blocks extracted.

Review of the model plan
------------------------

A second review read the model plan, its parameter benches, its comparison with the transistors, the
noise estimate, the planted fault and the drift attempts, looking for a passing figure that would mean
nothing. Its findings are listed under their titles.

.. list-table::
   :header-rows: 1
   :widths: 14 30 28 28

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - large-signal capacitance
     - A model of small-signal values at the DC point put the band 190 MHz (7.8%) high in the first cut.
       At full swing the conducting pair device spends about a third of each cycle in triode, so the
       pair's capacitance at its bias (Cgs + 4Cgd + Cdb, about 1.0 pF a side at tt) is not what the tank
       sees.
     - vco/blocks.py drives each block with a differential sine of amplitude A at 2.44 GHz and takes
       the in-phase and quadrature parts of the fundamental current a side: the pair cross-coupled
       through vco_top's own gate resistors and sitting on the tail block, the buffer on the same tail
       into its divider load, the bank at codes 0, 1, 2, 4 and 8, the varactors over 0 to 1.8 V. The
       pair's side capacitance falls from 0.76 pF at 0.2 V to 0.68 pF at 0.45 V (tt). vco/model.py
       solves G_pair(A) = G_tank(A) for A and the side's susceptance for f, with vco_top's wiring
       capacitors and resistors read from its file and the tank inductor from its own ac bench. The
       small-signal values serve the start-up margin only.
     - model_agreement at every locked corner (the model bench, ``python3 -m vco.agreement``), and the
       spot check of ``make curves`` at five points a corner (doc/curves.md).
   * - fault on a drawn block
     - Once the tail is drawn, a slip patched into spice/vco_tail.spice alone changes only the LVS
       reference, and a model that took the pair's bias from its own bench would not see a tail fault.
     - The pair bench sits on the tail block, whose extraction sets its current. The planted fault
       tail_half_units halves the tail's output branch in the subcircuit and the layout script together
       (build = "make extract") and fails the project's row model_startup, the model's start-up margin
       of at least 2.5 at code 15 and 1.5 V.
     - The fault's run in ``signoff run signoff/vco.toml``. Run alone at ss_hot, the model's margin
       falls from 3.08 to 1.72 while the three compared transistor runs still oscillate and agree with
       the model within 0.62%.
   * - varactor bias preset
     - The varactor gate is no port of its block, and a DC-point ac run misses the shift of the gate
       and tune means once the swing builds. Read at 25 ns from the operating point, the model and the
       transistors both lack the shift and agree for that reason alone.
     - The model's varactor bench brings the gates, the gate bias and the tune node out as ports of a
       copy of the block, holds the gate bias at the divider's level, and holds the gates and the tune
       node through 200 ohm for 30 cycles while the swing builds. The devices' mean currents at the end
       of the hold set the charge balance (zero mean current in each feed), and the admittance is read
       after the holds let go. The charge that each hold kept, over its node's capacitance, presets the
       whole-macro runs that the model is compared with (.ic on the gate bias, gates and tune node), and
       each run prints the remaining drift of those nodes beside its frequency. At code 7 and 1.2 V, tt,
       is printed beside the three compared points but not bound.
     - model_agreement, and the drift rates in the model bench's log at every corner.
   * - drift attempt guards
     - A gate bias that tracks the pfet threshold changes both band edges' drift, so the trim guards of
       55 and 16 MHz go stale, and at 1.98 V and -40 C its lower level takes the varactor's gate to well
       voltage past 1.98 V at a crossing that no locked corner holds.
     - No attempt was kept, because none kept oxide_v at 1.98 V and -40 C at every process. The
       attempts and their figures are in the record Design failures; the guards and the trim at the
       crossings were therefore not re-derived.
     - make drift-split (the model's split of the drift), the attempts' schematic runs named in the
       record Design failures.
   * - macro-only noise and AM-to-FM
     - The bench's 10 kohm vtune feed alone gives -111 dBc/Hz at 1 MHz, and tail noise through the
       amplitude and the steep C-V reaches -110 dBc/Hz by itself.
     - vco/leeson.py sums only the macro's own elements from ngspice's per-element .noise, with the
       bench's feed shorted and the vtune pin's sensitivity stated apart (dBc/Hz for 1 nV/rtHz). Its
       terms are Leeson's thermal term with Rael and Abidi's pair and tail factors, the tune node's and
       the gates' FM terms, and an AM-to-FM term from the tail block's 1 MHz noise, flicker included,
       times the model's df/dI_tail. res_high_po is checked to make its 4kTR in .noise, and every noise
       deck forces the sparse solver. The first estimate read -96.8 dBc/Hz, set by the tail's 1 MHz
       flicker (862 pA/rtHz, nearly all from the reference device through the 45:1 mirror), so the
       tail's mirror and cascode gates are now filtered by res_high_po and MIM, with 1 um mirror
       fingers (record Design failures), for 84 pA/rtHz.
     - phase_noise (stretch) from the model bench at tt; tests/test_leeson.py.

Review of the drawn core, the model and the plan beyond the specification
-------------------------------------------------------------------------

The revision that drew the four core blocks and brought the model was read again as a designer reads
it, and the plan for the work past the specification was read against the landed files. The findings
are listed under their titles. Figures come from the core's four blocks extracted and the buffer from
its schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 30 28 28

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - oxide over the whole range
     - The varactors' gate-to-well voltage is (7/9)vdd plus the gate swing, largest at code 0 and 0.3 V,
       where the fewest switches load the tank. osc at ss, 1.98 V and -40 C with passives high read
       2.015 V there, against 1.98 V, and ss at 1.98 V and 125 C read 1.996 to 1.998 V. No locked corner
       held either case.
     - The lock gained the corner ss_cold_high (ss, 1.98 V, -40 C, passives high). The tail current now
       follows the band code, from 3.0 mA at code 0 to 4.5 mA at code 15, each bit switching its own
       binary-weighted segment of the mirror through that segment's cascode, so that the low codes, whose
       tank loss is least, swing no further than the high ones. The first split, 3.75 mA at code 0, took
       only 32 mV off (record Design failures). osc at ss_cold_high now reads 1.954 V on the varactors at
       code 0 and 0.3 V.
     - oxide_voltage at the five corners, the project's row oxide_range (1.98 V at -40 and 125 C at each
       corner's process, codes 0 and 15 at the band edges), osc's varactor figure varactor_oxide_v, and
       make crossings.
   * - a gate bias that follows the amplitude
     - A detector slow enough to keep 1 MHz off the gates has made 14% of its step when osc reads the
       oxide, and a fast one passes the tail's noise to the gates, for -108.8 to -111.4 dBc/Hz in sum.
     - Not used. The tail current that follows the band code takes its place.
     - The Leeson estimate of the model bench at tt, which reads the gates' FM term.
   * - mismatch of merged fingers
     - layout/merge.py wrote each set of identical fingers once with m=count and mult=1, and the kit's
       cards divide the mismatch sigma by sqrt(l*w*mult), so a merged device drew the mismatch of one
       finger: the pair about 7 times too wide, a varactor side about 23 times. The supply current over
       the eight samples spread from 5.960 to 6.327 mA.
     - The merge writes mult=count beside m=count. On the same circuit the spread fell to 6.090 to
       6.310 mA and the frequency's standard deviation at code 7 and 0.9 V from 1.81 to 0.84 MHz (table
       in the overview, section Mismatch of merged fingers). Both trim guards were then re-derived.
     - tests/test_merge.py (three identical fingers and an odd one), tuning_coverage_mismatch and
       function_mismatch, make guards.
   * - phase-noise margin
     - The Leeson estimate read -110.4 dBc/Hz at tt against -110, set by the tune node (-113.7), the
       varactor gates (-116.6) and the tail's AM to FM (-117.2).
     - The tune feed is 0.5 kohm with 7.9 pF (4.1 ohm at the second harmonic), 2883 um2 more MIM. The
       gate bias gained a third MIM, 961 um2. The mirror, reference and sense fingers are 7 um by 1.4 um,
       twice the gate area (882 um2 of mirror against 450). The estimate now reads -114.0 dBc/Hz at tt,
       and the long run at tt and 1.2 V shows the gate, gate-bias and tune means moving by 0.08 mV inside
       the window that function_typical is read from.
     - phase_noise (stretch) from the model bench at tt, with its four terms printed; make settle.
   * - two netlists of the macro
     - Shorting every estimate element of vco_top would merge the tank and gate nets into vss, and the
       buffer holds wire capacitors that its own LVS would see with no layout.
     - Built with the macro drawn as one cell, the work that follows this revision.
     - Not yet covered.
   * - CI time with a fifth corner
     - A fifth corner adds about 1200 s of CPU. The trim bench sets its own supply and temperature, so
       ss_cold and ss_cold_high would repeat ss_hot's trim.
     - The lock holds tuning_coverage at tt, ss_hot and ff_cold. The trim's tester and extreme runs keep
       25 ns, because read by 22 ns the slowest of the guards' runs (ss_hot, 1.98 V, -40 C, 1.5 V) lies
       0.11 MHz from its 25 ns reading, and 0.20 MHz by 20 ns (python3 -m vco.guards --length). The
       varactor block's own row runs on its merged extraction, 5.9 s of CPU for three corners against
       605 s. The corners of vco/ and the Makefile are read from the lock. The transient and AC benches
       run on ngspice's KLU solver, which ran 30 ns of the osc deck at tt in 9.2 s against 11.3 s on
       Sparse and read the same frequency within 4 kHz; the .noise decks keep Sparse.
     - The clean-clone CI's wall time in the overview: 22 min 53 s on 8 cores for 774aa3f.
   * - generators and decks in Python
     - vco/datasheet.py holds the datasheet's prose in Python strings, and vco/leeson.py and vco/blocks.py
       hold their decks as strings.
     - Built in the work on the datasheet that follows the macro.
     - Not yet covered.
   * - datasheet conditions
     - Printed coverage margins were one pick's; a high band bit draws 13 uA, not 10; start-up within
       200 ns needs iref flowing first.
     - The datasheet and overview state each condition.
     - No test; the generator writes them.
