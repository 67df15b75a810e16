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
     - The CI wall time and the osc simulation rate recorded in the README.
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
