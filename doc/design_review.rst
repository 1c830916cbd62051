Design review
=============

The plan was reviewed before design by reading it against the specification,
working concrete cases by hand. A second reading of the plan later added four
cases, and a review of the first cut, which read its netlists, logs and
waveforms, added five more. The table keeps each finding, the fix that the
design carries and the run that covers it. A run named here prints its figure
in the log of that bench (``build/signoff/belvar/spec/BENCH/CORNER``), and a
recorded run keeps its output under runs/. Rows not yet covered are listed in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With NMOS pairs and loads to vdd, a PMOS bleed lowers the load current
       as the tail falls, so at the 100 mVpp point the outputs rise to vdd and
       stage 2 and the detector lose bias.
     - serious
     - PMOS pairs with rsil loads to vss. Each bleed adds what its tail gives
       up, so pair plus bleed is a fixed I_L and the output common mode stays.
     - ac bench prints both stages' output common mode at maximum gain;
       system bench prints the output common mode at 20, 100 and 45 mVpp.
   * - 2
     - The first gain budget gave gm RL = 1 within a 0.3 V drop, and an NMOS
       pair at 0.78 V input common mode left 0 to 0.08 V for its tail.
     - serious
     - Budget by gm/Id (13 or more), output common mode 0.28 to 0.40 V, pair
       Vsg 0.60 V or less at ss_cold, tail margin 0.05 V.
     - ac bench at every corner prints gain_db and the tails' and pairs' Vsd.
   * - 3
     - A tied-gate squarer at the output common mode leaves its lower pair no
       Vsd at ss_cold.
     - serious
     - Detector AC coupled through cap_cmim with rsil bias. The lower pair's
       n-well on vdd gives it the room that the plan meant to get from a
       long-channel quad, because a long quad loaded the outputs too much.
     - loop bench prints the detector's output and common mode against
       amplitude at every corner, ss_cold included.
   * - 4
     - A 60 um2 comparator pair gives 0.71 mV sigma, so one of 12 samples
       exceeds 1.5 mV with 35 percent probability.
     - serious
     - PMOS input pair of 50 um2 or more a device, L of 0.5 um or more.
     - comparator bench, 12 samples at four corners; ``make comparator-300``
       records 300 samples at tt in runs/comparator_300.md.
   * - 5
     - At 100 MHz the 64-clock wait is 0.64 us, shorter than the 1 us start-up
       limit.
     - serious
     - clk is limited to 10 to 50 MHz.
     - trim bench runs at 50 MHz; startup bench prints the settling after en.
       The logic bench that checks the first trial's distance from the
       synchronised enable is not built yet (pending).
   * - 6
     - The loop gain spreads 7 to 10 times over 20 to 100 mVpp and the margin
       falls to 46 to 55 degrees at ss_hot.
     - serious
     - Weak-inversion steering pair, so the gain law is close to linear in dB;
       detector pole 10 to 20 MHz.
     - loop bench: pm_deg, the worst over 20, 45 and 100 mVpp and both vset
       ends, at every corner; it also prints the crossover spread.
   * - 7
     - A trim at the stage 1 loads holds only at maximum gain; at the 100 mVpp
       point 38 percent of samples exceed 3 mV.
     - serious
     - The trim dac steers into the stage 1 source nodes, where I Rs/2 acts at
       the input at any gain. Detector AC coupled.
     - ``make trim-agc-point`` records the trim bench with a 100 mVpp tone
       holding the loop, 12 samples at tt, in runs/trim_agc_point.md; the
       offset bench holds the same case at every corner in CI (row
       offset_agc_point).
   * - 8
     - With en high while the supplies ramp, the logic can wake released or
       with any code.
     - serious
     - en must be low while the supplies ramp (port table).
     - startup bench ramps with en low. The Icarus reset test is not built
       yet (pending).
   * - 9
     - 0.2 mA full scale gave 19 to 21 mV, and range 11 would have added
       0.8 mA to the stage 1 loads.
     - moderate
     - Full scale 0.2 mA at range 01, taken from the stage 1 tails (stage 1's
       0.1 mA tail share is off and the dac supplies it). Range 0.5 to 2
       times.
     - psrr and trim benches print the code found. ``make dac-range11``
       records ac at range 11 with codes 000000 and 111111 and the trim bench
       at range 11, 12 samples, both at ss_cold, in runs/dac_range11.md.
   * - 10
     - A tone present during calibration passes the shunt short.
     - moderate
     - No series switch. The input must be quiet during calibration (port
       table).
     - system bench starts the tone after done.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the mixer at 0.40 V common mode at ss_cold and 1.08 V, stage 1's
       tails and the trim dac are left 0.08 V.
     - serious
     - belvar drives vcm, a replica of I_L RL, and the mixer's common mode
       must follow it within 30 mV. Stage 1 then sees the same common mode as
       stage 2, which falls with temperature.
     - ac and psrr benches run at vcm - 30 mV and vcm + 30 mV and print the
       tails' Vsd; trim bench runs at vcm + 30 mV.
   * - 2
     - The trim is judged with the bleeds off; at the 100 mVpp point a 1
       percent bleed mismatch gives about 4 mV at the input.
     - serious
     - The case held (3.98 mV in 3 of 12 samples at tt). Bleeds grew to
       280 um2 and the loads to 2.5 um wide. Drawn, the stage reached 3.56 mV
       at ff_cold, because the kit draws length mismatch once a device; the
       pair, main tails and bleeds are now drawn as ten, six and eight devices
       a side, for 1.56 mV worst (extracted, runs/offset_agc_attempts.rst).
     - offset bench, the project's own row offset_agc_point: each sample is
       trimmed by a dc search at maximum gain and its offset read there and at
       the vctl of the 100 mVpp point, the larger printed; 12 samples at each
       of the four corners.
   * - 3
     - At mid code the dac's supply path is common mode and cancels, which a
       calibrated part with offset never uses.
     - serious
     - The case held: samples trimmed far from mid scale missed -30 dB at
       ss_cold on the schematic, and three attempts on the trim dac's supply
       dependence are in runs/psrr_attempts.rst. With the drawn stage, whose
       offsets before trim are smaller, the row is met (-36.0 dB worst,
       extracted).
     - psrr bench finds each sample's own code by a dc search before its ac
       run, with bias_gen and trim_dac as transistors.
   * - 4
     - The loop gain left out the pole at the tail gates, about 10 MHz at the
       100 mVpp point, worth 17 degrees.
     - serious
     - Short tails (0.13 um) keep the gate capacitance low.
     - loop bench multiplies in the measured response from vctl to the tail
       gate voltage at each operating point.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Every deck set a nodeset on the comparator's latch through a port
       name, which ngspice ignored with a warning, so the latch's start state
       was never set.
     - moderate
     - The nodeset names the parent's net (cmp_q).
     - every bench log of the CI run, read for 'non-existent' and 'ignored'.
   * - 12
     - The comparator's inputs floated on their capacitors once the
       isolation switches opened, and the operating point of the system,
       trim and psrr benches needed ngspice's transient fallback.
     - moderate
     - Two small NMOS switches in cal_switch hold the inputs at vss while
       cmp_en is low, driven by a kit inverter on vddd.
     - the CI run's notes: no transient fallback on any bench.
   * - 13
     - The 20 um input short left about half of a source offset across the
       input during calibration, so the trim took it as belvar's own.
     - serious
     - The short is 360 um wide (about 7 ohm at ss_hot), so calibration sees
       under a tenth of a source offset.
     - shunt bench, the project's own row source_offset_trimmed, at every
       corner, with plus and minus 3 mV at the source.
   * - 14
     - The analog top exposed the logic's inner pins, and three decks carried
       copies of the d_cosim and bridge block.
     - moderate
     - belvar is now the IP's top with exactly the ports of the port table,
       holding the logic through d_cosim, its bridges and a kit buffer on
       done. The analog top is belvar_analog.
     - system, trim and power benches instantiate belvar.
   * - 15
     - CI took 24.5 minutes on 8 shared cores before any drawn cell, and the
       system bench alone 12 minutes at ss_hot.
     - serious
     - The comparator bench decides 24 times a direction instead of 72. The
       system, trim and power benches run at ngspice's default relative
       tolerance and a 5 ns step bound, and the start-up bench at a 100 ns
       bound, which moved no figure. Decks whose every operating point needs
       gmin stepping skip the plain attempt. The clock no longer passes a kit
       buffer that only the bridge read. The drawn cells are simulated from
       Magic's extraction with the fingers of each drawn device merged.
     - the closing note's wall times.

Crossed corners
---------------

Each block's shortest bench, the system bench and one nominal trim run were
run once at six crossings of the specification's ranges that the locked
corners leave out (runs/crossed_corners.toml): ff at 85 C and 1.08 V with
fast and with slow passives, ss at -20 C and 1.32 V, ss at -20 C with fast
passives, sf cold and fs hot. The figures are in runs/crossed_belvar.md,
runs/crossed_vga_stage.md and runs/crossed_trim_dac.md (``make crossed``,
extracted stage and dac, other cells schematic). Two cases miss and are listed
in signoff/pending, not mended:

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 28

   * - Failing case
     - Severity
     - Cause
     - Covered by
   * - ss transistors with fast passives at -20 C: gain at 100 MHz 17.43 dB.
     - serious
     - The output common mode sits at 0.26 V, below the plan's 0.28 V, and
       the pair's gm/Id does not follow the faster resistors. The stage alone
       at 0.33 V gives 10.1 dB there.
     - ``make crossed-belvar``, ac bench; pending row crossed-gain.
   * - ff transistors with slow passives at 85 C: output spread 2.25 dB,
       level 205 mVpp.
     - serious
     - The detector's conversion gain falls hot, so the loop regulates above
       what maximum gain gives at 20 mVpp. The loop bench cannot place its
       operating points there, nor at ff with fast passives (166 mVpp).
     - ``make crossed-belvar``, system and loop benches; pending row
       crossed-agc.

Every other bench held at every crossing: the stage alone kept 9.36 dB or
more, the dac's worst DNL was 0.007 LSB, the source offset share stayed at
6.7 percent or less, the supply gain at mid code -45.7 dB or less and the
bias settled within 0.09 us.
