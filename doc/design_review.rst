Design review
=============

The plan was reviewed before design by reading it against the specification,
working concrete cases by hand. A second reading of the plan later added four
cases, and a review of the first cut, which read its netlists, logs and
waveforms, added five more. A review of the built design, which also reran
its benches with mismatch seeds, resistance extraction and the kit's antenna
deck, added fifteen, and a reading of the plan beyond the specification seven
more. The tables keep each finding, the fix that the design carries and the
run that covers it. A run named here prints its figure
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
       The logic bench checks every output clock by clock, the first trial
       66 clocks after en rises (row logic_bench).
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
     - startup bench ramps with en low. The Icarus reset test starts every
       flop unknown with en low, then raises en with cmp unknown (row
       logic_reset).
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

Review of the built design
--------------------------

Findings 19 to 25 and 37 were mended by the signal-path margin work, except
gain_ctrl's tail replica in finding 20, which stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The detector's output offset (sigma about 14 mV at tt) against a
       balance of 24.8 mV at vset 0.15 V: one sample regulated 2.3 dB low and
       a 1.5-sigma part lost regulation. No loop row ran with mismatch.
     - serious
     - The set point is a replica squarer fed from vset by rsil dividers, and
       start-up calibration trims the detector, signal against replica with
       the error OTA included, by a second search into a dac in det_load
       (plus and minus 60 mV in 1.9 mV steps, half a step added once hold
       falls).
     - level bench, 12 samples at each of the four corners: rows
       level_trimmed (level at vset 0.25 V within 1 dB of 100 mVpp) and
       detector_offset (sigma at most a fifteenth of the balance at vset
       0.15 V). ``make level-samples`` runs the whole circuit with the same
       seeds at tt and ss_cold beside the level bench (runs/level_system.md):
       its 24 samples regulate from 91.0 to 103.8 mVpp.
   * - 17
     - The bandwidth was read 3 dB below the gain at 100 MHz, itself 0.39 dB
       under the passband, so ss_hot gave 501 MHz where the passband gives
       about 466.
     - serious
     - The ac bench reads the bandwidth 3 dB below the largest gain of its
       sweep.
     - ac bench at every corner, rows bw_max and bw_stretch. bw_stretch is not
       met at ss_hot and stands in signoff/pending for the margin work.
   * - 18
     - The set-point pair had one gate on vss; its tail had 0.182 V against
       0.189 V of Vdsat at ss_cold, doubling vset raised the level 1.47 times,
       and the level spread 87.5 to 114.2 mVpp over the corners.
     - serious
     - Two equal pairs compare the signal detector with the replica, both at
       the detector's output common mode, on 8 um tails.
     - rows vset_law (loop bench, every corner), ota_headroom (level bench)
       and level_window (system bench, every corner).
   * - 19
     - The output common mode sits at 0.230 V at ss_cold and 100 mVpp and
       moves 21 to 28 mV with gain.
     - serious
     - gain_ctrl holds the output common mode: a replica of a stage side gives
       vcm, and an amplifier on the steering current holds it at vcmref,
       16.5 kohm times ictl plus 0.15 of an NMOS gate-source voltage, which
       puts the outputs at 0.31 to 0.38 V over the corners. Its compensation is
       10.8 pF.
     - rows vcmo_low and vcmo_high (system bench, every corner, output common
       mode at each of the three levels) and cm_loop_ring (cmloop bench, the
       loop's undershoot after a step, every corner, with a planted fault that
       loses the compensation).
   * - 20
     - gain_ctrl's tail replica and the steering device at or near triode at
       ff_cold and ss_cold; the detector's lower pair at 0.106 V against
       0.120 V at ss_cold.
     - moderate
     - The squarers' lower pairs take gate bias 0.12 V above the quads', from
       the replica cell. In gain_ctrl the steering pair keeps its margin; the
       tail replica's series device is still in triode at the top of the
       supply.
     - row detector_headroom (level bench, every corner); the supply bench
       prints ctl_margin_mv at tt and ss_cold; the tail replica stays in
       signoff/pending.
   * - 21
     - About 25 ohm of wiring a side between the pair's sources and Rs, against
       Rs/2 of 30 ohm: 8.86 dB for the stage with resistance extracted, under
       its own 9 dB row.
     - serious
     - vga_stage redrawn with Rs across the axis between the pair rows, Cs on
       the same source straps and about 60 cuts a level at the heads: 2.2 ohm
       a side, solved from the resistance extraction's network in an
       unrecorded development script.
     - ``make stage-rc`` (runs/stage_rc.md): 9.92 dB with resistance against
       10.06 dB with capacitance only at tt, 10.53 against 10.65 at ss_cold.
   * - 22
     - Load currents through a 0.26 um Metal1 strip, two cuts a via on the
       output heads, vdd through one 1 um label.
     - serious
     - vdd and vss are full-width rails at the cell's edges, and every wire and
       via is sized for 1.5 mA a side against the process specification
       (Section 2.15), with the reason beside it in layout/vga_stage.tcl.
     - DRC and LVS of signoff/vga_stage.toml, runs/stage_rc.md. No deck checks
       current density, so the widths rest on the script's sizing.
   * - 23
     - signoff runs no antenna rules for kind analog, and the kit's deck finds
       three trim_dac switch gates at ratios up to 545 against 200.
     - serious
     - Each trim_dac bit line reaches its switch gate over a 2 um Metal4
       bridge (worst ratio 65.6, from a development run of the deck with its
       limit lowered to report every gate), and the kit's antenna deck runs on every
       drawn cell as ``make antenna`` in ``make test``, failing on any item.
     - ``make antenna`` in CI (no item on vga_stage or trim_dac); the pending
       row drawn-cell-antenna says that signoff runs no antenna rules for
       kind analog.
   * - 24
     - The merged extraction gives the stage's two source nodes 26.1 and
       35.5 fF where the flat extraction gives 45.0 and 45.0; capacitor-only
       body nodes need rshunt.
     - moderate
     - scripts/pex.tcl starts from Magic's flat extraction and drops the
       capacitor-only resistor bodies: 253.8 and 252.4 fF on srcp and srcn,
       50.8 and 50.0 fF on outp and outn, and no bench sets rshunt.
     - every bench of signoff/belvar.toml, signoff/vga_stage.toml and
       signoff/trim_dac.toml runs on it; tests/pex.test.
   * - 25
     - vga_stage has every pin inside the cell, no guard ring, no tail
       dummies and ABAB loads.
     - moderate
     - Every pin on metal at the cell's edge, a substrate guard ring round the
       pair and Rs, dummies at the ends of every pair and tail row, loads in
       ABBA order and the bleeds beside the pair.
     - LVS of signoff/vga_stage.toml with its planted gate swap; the layout
       picture doc/vga_stage_layout.png.
   * - 26
     - The model's stage law had five free parameters fitted to the stage
       gains, and model_gain compared nearly the sum of the fitted curves.
     - serious
     - Each stage's x comes from the swing of its source nodes and its k from
       the output over the source swing, both against the tail share. The
       share law keeps fitted terms, so model_gain compares the chain at vctl
       points that no fit used (0.015 V plus multiples of 0.03 V, the fits
       using multiples of 0.02 V).
     - row model_gain, every corner.
   * - 27
     - The model's regulated level was never compared with the transistors
       and lay 1.07 dB above the system bench at ss_cold.
     - serious
     - The model's set point is the replica's own square law on 0.129 vset.
       Its regulated level at 20, 45 and 100 mVpp, 200 MHz, is compared with
       the transistors' level by the level bench's method at the same corner.
       The detector's law comes from a 50 MHz sweep and the replica's from its
       DC transfer, so no fit used a 200 MHz balance.
     - row model_level, every corner.
   * - 28
     - The reset test never raised en; with cmp unknown, ``if (cmp)`` kept the
       bit; a stopped clock and an offset beyond the trim range were not
       stated.
     - moderate
     - Each decision is written as the complement of cmp, so an unknown cmp
       leaves an unknown bit. The reset test raises en with cmp unknown until
       the comparator first fires. An offset beyond either trim range is
       flagged on the overrange pin. The datasheet states what a stopped clock
       does.
     - logic bench and reset test, rows logic_bench and logic_reset.
   * - 29
     - The design review called the logic bench and reset test not built, the
       slack rows named no Liberty corner and gave hold only, and the load was
       433 ohm in one place and 440 in another.
     - minor
     - Corrected. The flow bench prints setup and hold slack apart at each
       Liberty corner, and the load is 440 ohm throughout.
     - reading of this table and the datasheet.
   * - 37
     - At a fixed vctl the gain moves about 5.6 dB for 100 mV of vdd, because
       the steering reference and I_L follow vdd through bias_gen.
     - serious
     - The core's PMOS pair is cascoded and ictl flows straight into the
       reference divider with no mirror, so vref moves about 1.3 mV for
       100 mV.
     - row gain_supply (supply bench, tt and ss_cold, at most 1 dB over 0 to
       14 dB of gain).
   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - At 1 Gbps an AC-coupled data comparator switches at the mean, where
       the envelope is at 0.7, and shortens each run of ones by 13 to 23
       percent of a bit.
     - serious
     - Threshold at half the replica's output (plan); belvar_iq not built.
     - signoff/pending.
   * - 31
     - With the carrier within 1 MHz of the local oscillator an AC-coupled
       squarer squares both symbols alike.
     - serious
     - Data squarers pass the envelope to DC (plan); belvar_iq not built.
     - signoff/pending.
   * - 32
     - Reaching a twelfth of the balance by area needs about 90 times the
       detector's area, some 0.7 pF on each output.
     - serious
     - Start-up trim of the detector over plus and minus 60 mV, to a fifteenth
       of the balance.
     - as finding 16.
   * - 33
     - Separate steering pairs for I and Q need 150 to 300 um2 a device for
       0.3 dB of gain match.
     - serious
     - One steering pair mirrored to both channels (plan); belvar_iq not
       built.
     - signoff/pending.
   * - 34
     - Mismatch and ASK runs of the whole circuit would cost 100 to 260 CPU
       minutes, more than CI has.
     - serious
     - Mismatch rows on the level block bench in CI, whole-circuit mismatch
       runs as a recorded make target.
     - the closing notes' CI wall times; ``make level-samples``.
   * - 35
     - belvar_iq's power target left 1.7 mW for the data path.
     - moderate
     - 15 mW with 2 mW for the data path (plan); belvar_iq not built.
     - signoff/pending.
   * - 36
     - agc_hold high through calibration leaves a burst at maximum gain.
     - moderate
     - Hold is ignored until the loop has acquired (plan); belvar_iq not
       built.
     - signoff/pending.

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
   * - ff transistors with bcs passives at 85 C, 1.08 and 1.32 V: spread 1.78 and 1.65 dB.
     - serious
     - OTA DC gain of 18 against a 17 mV replica balance; mended with a symmetrical OTA.
     - crossed_spread of signoff/belvar_crossed.toml.

Every other bench held at every crossing: the stage alone kept 9.36 dB or
more, the dac's worst DNL was 0.007 LSB, the source offset share stayed at
6.7 percent or less, the supply gain at mid code -45.7 dB or less and the
bias settled within 0.09 us.
