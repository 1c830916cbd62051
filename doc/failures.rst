Design failures
===============

Each entry is a failure met while designing belvar: what failed, its cause and
its fix. Figures are schematic unless the entry says extracted. Figures of the
signal path, the loop and the simulation time come from the project's benches
(``signoff sim signoff/belvar.toml BENCH --corner CORNER``, bench and corner
named in the entry); those of the bias generator and the detector come from
block runs of those cells in a development configuration with ideal bias
sources, made while they were designed. Layout entries come from
``signoff run signoff/CELL.toml``.

Signal path
-----------

Stage gain short of the budget
  With a 250 um by 0.15 um pair and a 72 ohm degeneration resistor the chain
  gave 18.1 dB at 100 MHz (ac-style block run, tt). The pair's output resistance in parallel with
  the 440 ohm load took about 1 dB a stage. The pair became 280 um by 0.13 um
  and Rs 60 ohm, with Cs re-tuned to 5.8 pF, for 20.5 dB and 700 MHz (ac bench, tt).

Common-mode replica reading 0.1 V high
  vcm was 0.45 V while the stage outputs sat at 0.34 V (ac-style block run, tt). The replica's tail
  device saw 0.75 V across it and the real tails 0.35 V, and at 0.13 um the
  current differs by a quarter. A diode-connected pair replica was put in
  series, so the replica tail sees the same drain voltage as the stage tails.

Tail current low at the slow corners
  With a plain diode the stage tails carried 0.48 mA instead of 0.75 mA at
  ss_cold, for the same reason: the 0.13 um diode and the tails had different
  drain voltages (ac-style block run). The tail diode now has a pair replica in series, driven from
  vcm, which gives it the tails' drain voltage.

Gain control out of the OTA's output range
  The first gain control steered with an NMOS pair and reached maximum gain
  with vctl above 0.75 V, where the PMOS-input error OTA's output leaves
  saturation. The steering pair became PMOS, maximum gain moved to vctl near
  vss, and the hold clamp pulls vctl to vss.

Bleed current at maximum gain
  In moderate inversion the steering pair could not fully turn off the bleed
  side, which kept 56 uA in each bleed at ss_cold (ac-style block run). The pair was widened into
  weak inversion (120 um by 0.3 um).

Clamp into the bias ladder
  A clamp of vctl to a tap of the gain control's reference ladder would have
  pushed the OTA's output current into the reference and raised the stage
  currents by half during calibration. The clamp goes to vss instead.

Gain with slow transistors and fast resistors
  At ss transistors with bcs passives, -20 C and 1.08 V the chain gave
  17.43 dB at 100 MHz (ac bench, ``make crossed-belvar``, extracted stage).
  The output common mode sat at 0.26 V there: a constant-gm bias makes the
  load current times rsil follow 1/(mobility times resistance), which is
  lowest cold with slow transistors and highest hot with fast ones (0.25 to
  0.45 V over the corners, ac bench, extracted). gain_ctrl now holds the
  output common mode at a reference that blends ictl into rsil with an NMOS
  gate-source voltage, through a replica of a stage side and an amplifier on
  the steering current, and that corner gives 19.3 dB (signoff/belvar_crossed.toml).

Bandwidth at ss_hot
  Read from the passband, the chain's bandwidth at ss_hot was 436.7 MHz
  against the 500 MHz stretch (ac bench, CI run of revision e10ae03,
  extracted). Scaling the current and every width together bought 4 percent,
  because the load is mostly the next pair and the bleeds. The bleeds' drains
  were 15 percent of it (ac bench, ss_hot, schematic stage, bleeds removed),
  so they went from 140 um by 2 um to 70 um by 1 um, and the pair from 280 to
  240 um, with Cs re-tuned to 8.7 pF. Smaller bleeds than that put their
  mismatch straight on the input at the 100 mVpp point.

Common-mode loop peaking
  With a 1.35 pF dominant pole the common-mode loop crossed at 18 to 55 MHz
  with 10 to 39 degrees of phase margin, and its peaking carried vdd into the
  outputs: the supply row gave -27.4 dB at ss_cold sample 6, 7 of 48 samples
  over -30 dB (CI run of revision 594ff67, extracted). A 10.8 pF capacitor
  brings the crossover to 3.5 to 9.6 MHz and the margin to 63 degrees or more.

Gain against supply
  At a fixed vctl the gain moved 5.6 dB for 100 mV of vdd, because the
  steering reference, a tap of vcm, and the load current followed vdd through
  bias_gen. A reference of ictl into rsil still gave 3.4 dB at tt and 3.6 dB
  at ss_cold (supply bench, CI run of revision 594ff67), since ictl moved 2.7
  to 3.6 percent and the mirror that folded it into the reference another
  2.5 percent. The steering is 150 to 230 dB/V, so vref may move only about
  2 mV. The core's PMOS pair is now cascoded, and ictl flows straight into the
  reference divider with no mirror, for 0.92 dB at tt and 0.34 dB at ss_cold.
  The attempts are in runs/gain_supply_attempts.md.

ictl from core units
  Taking ictl from two units of the core's 3.3 um by 0.15 um pair, under the
  core's cascode, matched the core's supply rejection but put about 6 percent
  of mismatch on ictl, and with it on the output common mode: one ss_cold
  sample sat 45 mV high and its tails went into triode, for -20 dB of supply
  rejection (psrr bench, ss_cold sample 4). ictl is again a long mirror of pm.

Simulation time
---------------

Clock buffer read only by the bridge
  A kit buffer on clk inside the top subcircuit, whose only load was the
  logic's input bridge, made the power bench take 4.0 minutes instead of 1.5
  (tt), because its sharp edges set the time step twice a clock period. The
  clock now goes straight to the bridge.

Every finger a device
  Magic extracts each finger as a transistor of its own, so the extracted
  stages and dac held 164 and about 250 devices where the schematics hold 15
  and 27, and the trim bench took 130 s instead of 41 s (tt, extracted).
  scripts/pex.tcl flattens Magic's hierarchical extraction and merges the
  fingers of each drawn device into one instance with m, which gave the same
  figures to four digits. A flat extraction was no base for this, since it puts
  a whole node's diffusion area on one device.

Every operating point by gmin stepping
  Each operating point of the whole analog top fails its plain Newton attempt
  of 100 iterations and converges only by gmin stepping, so the psrr, offset
  and loop benches, which take 18 to 60 of them, spent much of their time in
  attempts that could not succeed. Those decks set noopiter, and the psrr deck
  moves the input common mode by a source instead of a reset: psrr took 29.7 s
  instead of 42.8 s and offset 24.9 s instead of 32.7 s (psrr and offset
  benches, tt, extracted stage and dac, run side by side), with the same
  figures. At ss_cold sample 3 gmin stepping fails as well and both decks reach
  their operating points by source stepping, which makes them the slowest runs
  of their kind (173 s and 109 s in the CI run of the drawn-core revision).
  The psrr, offset and level decks now skip gmin stepping too (gminsteps=0)
  and go straight to source stepping, which takes a third of the time: over
  their 48, 48 and 52 runs, 7 min, 8 min and 16 min of CPU against 21, 26 and
  23 min in the CI run of revision ffe11e0, with the same codes and figures
  to 0.002 dB and 0.001 mV. The loop and model benches kept gmin stepping
  while, on the signal path with gain_ctrl alone, source stepping failed at
  three vctl points at ss_cold and ngspice fell back to a transient operating
  point (loop bench, development run), which the block runner stops on. With
  the common-mode loop in gain_ctrl, source stepping reaches every point of
  the gain-law sweep at tt, ss_hot, ss_cold and ff_cold, 15 to 30 percent
  sooner and with the same gains to 0.0002 dB, so their gain sweeps use it
  too.

Comparator decisions
  The comparator bench took 45 s a sample with 72 decisions a direction. With
  24, at 133 uV a step, it takes 31 s (comparator bench, tt). The figure is the mean of the two
  trip points, each judged at the clock edge before the output moved, so it
  carries about half a step of error and depends on the ramp rate: over 300
  samples at tt the worst moved from 0.889 mV to 1.067 mV (runs/comparator_300.md
  holds the second), against the 1.5 mV limit.

Start-up bench step
  The start-up bench's 20 ns step bound held its 104 us run to 5200 steps,
  though only the enable edges need fine ones. At 100 ns it took 34 s instead
  of 73 s (start-up bench, ss_hot), and its settling times agreed within
  0.04 ns.

Tight tolerance in the long runs
  The system bench took 12.7 minutes at tt. With a reltol of 1e-4 the 200 MHz
  tone was taken in about 36 steps a period. At ngspice's default of 1e-3 it
  takes about 19, and twelve trim samples at ss_cold gave the same codes and
  offsets to four digits. The system, trim and power benches set 1e-3 and a
  5 ns step bound.

System run too slow
  A 2.3 us system run took 8.8 minutes (system bench, tt). A transient step of 50 ps also became
  the largest step, so the quiet calibration part was computed at 50 ps. With
  a 0.5 ns step argument the solver picks about 80 ps on the 200 MHz tone and
  larger steps elsewhere, which made the run three times faster.

CI over its 30 minutes
  With the detector search and the level bench, the CI run of revision
  ffe11e0 took 2028 s (33.8 minutes) on 8 cores: 13,900 CPU seconds of
  benches, and the flow bench, a single 549 s job started late, ended last.
  Fixes, each run against that CI run's figures: the psrr, offset and level
  decks by source stepping (above); the trim bench with trtol 7, 2 ns clock
  edges and the clock stopped after done, and the power bench with the same
  clock, which gave the same codes, offsets and power (24 trim samples at tt
  and ss_cold, power at tt); and the flow's pins moved off the core ring's
  stacks (below). The system bench keeps its clock and trtol 1: with the
  clock stopped its regulated level at tt read 96.65 instead of 96.98 mVpp
  and its spread 0.41 instead of 0.56 dB, with the same codes, because its
  envelope is the largest swing of the time points in each 5 ns and so moves
  with their pattern by about 1 percent. The CI run of revision e10ae03 took
  1768 s: 12,400 CPU seconds of benches, and the system bench, 570 to 578 s a
  corner, the longest; its system bench ran 15 percent slower than in the
  run of ffe11e0 with the same deck, so the margin under 30 minutes is within
  what the machine's speed moves.

CI over 30 minutes again
  The crossed configuration (ac and level at six corners), the supply and
  common-mode-loop benches and the fault on the common-mode loop added about
  1000 CPU seconds, and the clean-clone run of revision ebff9f8 took 2100 s
  on 8 cores, against 30 minutes. The trim bench's 48 runs (4140 CPU seconds)
  and the system bench (621 s a corner) are still the largest parts. Not
  mended; listed as ci-wall-time.

Detailed routing held up by one pin
  The flow bench took 549 s, 7.5 minutes of it in detailed routing, of which
  6 minutes went on a single Metal3 spacing violation between the clk pin and
  a via stack of the core ring (flow bench, CI run of revision ffe11e0). On
  the left and right edges the ring drops a 5 um stack to the Metal1 rails at
  every row, beside the Metal3 pin tracks. flow/pins.tcl puts the inputs on
  the top edge and the outputs on the bottom, on Metal2, and the flow takes
  1.8 minutes with no violation (``make flow``) and the same slack to 2 ps.

Bias generator
--------------

Mirror accuracy
  Plain 2 um NMOS mirrors gave 25 uA outputs instead of 20 uA, and the core's
  two branches differed by 9 percent. The lv NMOS current moves 8 to 12 percent
  for 0.3 V of drain voltage. Every NMOS mirror got a low-voltage cascode.

Cascode bias
  The cascode bias was first too low (mirror drains at 0.13 V, in triode), then
  too high (0.30 V, squeezing the core's cascode). A 0.3 um by 2.5 um diode
  fed from the core set the drains to 0.19 to 0.27 V.

Slow start-up
  A diode start-up from the PMOS gate line to the cascode bias settled in
  0.97 us at ss_cold, because it held the gate line at 0.68 V and the cascode
  bias needed the core already running. A switched pull-down on the gate line,
  released by a replica of the core current, settles in 70 ns.

Supply sensitivity and spread
  A core ratio of 4 gave 5.7 percent output sigma and 5.6 percent change over
  the supply range, because the resistor dropped only 86 mV. A ratio of 16 with
  a longer resistor halved both.

Start-up measurement
  The start-up bench first reported 101 us: it found the half-supply crossing
  of en during the supply ramp. The measurement now starts after the ramp.

Detector
--------

Small output
  The first squarer gave 12 mV at 100 mVpp. In moderate inversion the quad's
  useful gain follows the derivative of gm with current, not gm/Id. Both
  levels were moved into weak inversion.

Input load
  A 60 uA tail loaded each stage output with 136 fF, from about 1 fF/um of gate
  overlap, Miller capacitance on the lower pair and the bias network. A 15 uA
  tail, a short-channel quad and a re-balanced coupling network give 59 fF.

Lower pair out of saturation
  With its n-well on its source the lower pair lost half the gain, out of
  saturation. Its n-well goes to vdd, and the higher threshold gives it room.

Threshold jump on wide fingers
  Fingers of 16 um moved Vth by about 0.25 V, outside the model's range.
  Fingers are 4 um or less.

Ripple
  A single output pole left 7 to 10 percent ripple at 400 MHz, since the
  ripple of one pole is twice the pole over 400 MHz. A second RC section
  (14 kohm) was added between the quad and the outputs.

Pole moved by the OTA's gates
  Loading the detector with the drawn OTA pair lowered the pole. The output
  capacitors were cut from 50 fF to 20 fF and the filter resistor to 14 kohm.

Calibration and loop
--------------------

Offset at the 100 mVpp point
  The second review's case held: with the trim found at maximum gain, 3 of 12
  samples exceeded 3 mV at the 100 mVpp point (3.98 mV, offset bench, tt),
  while at maximum gain every sample stayed under 0.2 mV. There the stage gain
  is near 1, so the bleed and load mismatch reach the input almost whole. The
  bleeds grew from 14 um2 to 280 um2 (140 um by 2 um) and the loads from 1.5 um
  to 2.5 um wide, for 2.75 mV worst (offset bench, tt), at the cost of
  bandwidth: 528 MHz became 484 MHz at ss_hot (ac bench).

Acquisition too slow at ss_hot
  With the tone at 20 mVpp for 1.5 us after done, the output at ss_hot was still
  133 mVpp when the level was read, for a spread of 1.61 dB (system bench).
  After done, vctl has to slew from the clamp at vss into the control range on
  the OTA's net current of about 5 uA. The 20 mVpp segment now lasts 2.2 us,
  which gives 0.32 dB at ss_hot. Before this, the steering reference had been
  lowered to 0.7 vcm, which shortened the slew at tt.

Loop gain parser
  The first loop bench read its sweep results from ngspice's standard output,
  where a solver note could land in the middle of a number. Decks now write
  their results to standard output and ngspice's notes go to a separate file,
  and a field that is not a number stops the bench.

Supply rejection
  Samples trimmed far from mid scale missed -30 dB (ss_cold, psrr bench). The
  attempts and their figures are in runs/psrr_attempts.rst. With the drawn
  stage the offsets before trim are smaller and the row is met (-36.0 dB,
  extracted), but the dac's reference still follows vdd.

Longer bleeds starve their sink
  Bleeds of 4 um instead of 2 um, tried against the offset at the 100 mVpp
  point, need 0.13 to 0.21 V more gate drive, so the NMOS sink under the bleed
  diode in gain_ctrl leaves saturation at ss_cold and the output common mode
  falls by 19 to 38 mV. The bleeds stay at 2 um.

Input short too weak
  The 20 um input short is about as strong as the two 50 ohm source resistors,
  so calibration saw about half of a mixer offset and trimmed it as belvar's
  own. At 120 um the shunt bench still gave 17.5 percent at ss_hot, because the
  switch loses mobility hot. At 360 um it gives 6.6 percent at ss_hot, and the
  bandwidth at ss_hot fell by 2 MHz (shunt and ac benches, extracted stage and
  dac).

Regulated level hot
  At ff transistors with wcs passives, 85 C and 1.08 V the loop regulated at
  205 mVpp and the spread was 2.25 dB (system bench, ``make
  crossed-belvar``), because the detector's conversion gain falls hot and
  maximum gain cannot reach that level at 20 mVpp. With the replica set point
  the level there was 118.8 mVpp, 1.5 dB high, and the level bench gave
  123.6 mVpp, with the replica's balance at vset 0.15 V at 5.6 mV against
  10.5 to 13 mV at the other crossed corners. The squarers' quads were out of
  saturation there, the signal squarer's deeper, because the detector trim's
  current lifted det_load's taps and so the signal squarer's outputs 30 mV
  above the replica's. det_load's loads went from 36 to 27 kohm, and the
  replica's loads share a 91 ohm resistor to vss that lifts them by as much as
  the trim current lifts det_load, so both squarers sit at one output common
  mode and part no more: the level bench gives 98.5 to 100.1 mVpp at every
  crossed corner (CI run of b81d858). The quads are still 45 to 50 mV short
  of saturation at ff transistors, 85 C (signoff/pending).

Level climbing with the input at fast transistors hot
  At ff transistors with bcs passives, 85 C, the whole circuit's spread was
  1.78 dB at 1.08 V and 1.65 dB at 1.32 V, and 0.89 dB at tt, 85 C, 1.08 V
  (system bench). The error OTA's DC gain was about 18: its output sat on the
  drains of two pair devices and an NMOS mirror, whose output conductance
  stays near 0.2 per volt of its current at any length from 1 to 16 um in
  this kit (development block runs), so its balance moved about 6 mV over the
  vctl that 20 to 100 mVpp use, against a replica balance of 16.6 mV there. A
  cascoded mirror needs about 0.25 V at the output, more than vctl has at the
  bottom of its range. The OTA became symmetrical: the pairs drain into NMOS
  diodes, bleeds take 8.75 of each side's 10 uA, and mirrors carry the rest to
  the output, whose conductance falls with its current. Its DC gain is 170 to
  230 at tt (loop bench, ota_dc_gain), and the spread is 0.05 dB at 1.08 V and
  0.03 dB at 1.32 V (signoff/belvar_crossed.toml, CI run of b81d858).

Acquisition with an OTA of high gain
  With the symmetrical OTA alone, the loop had not settled when the system
  bench read its levels at the hot corners: at ff transistors with bcs
  passives, 85 C, 1.32 V, vctl ramped at 0.15 V/us from the clamp and the
  output still read 157 mVpp at 20 mVpp in, a spread of 3.7 dB (system bench
  on development copies of the netlists). The old OTA's low gain had parked
  vctl near 0.1 V before the tone and made the loop leaky, and the small
  detector balance hot gave the loop little gain. The detector loads above
  raised the replica's balance at vset 0.25 V at that corner from 16.6 to
  18.9 mV and lowered it at tt from 33 to 27 mV. The loop capacitor went from
  12 pF to 5 pF behind 3 kohm, whose zero near 10 MHz keeps the phase margin
  at 76.6 degrees or more where the crossover is highest (loop bench,
  ff_cold); at 8 pF with no zero the spread at ss_hot was still 0.94 dB
  (system bench, development copy).

Detector trim step against a smaller balance
  Lower loads lower the balance at vset 0.15 V to about 9.6 mV at tt, and with
  the trim step left at 1.9 mV the detector offset row read 6.34 percent of
  its 6.67 (level bench, 12 samples at tt). The taps went to 3.75 kohm with
  the rest of the load, so the step is 1.43 mV and the range plus and minus
  45 mV, and the row reads 5.11 percent at worst (ff_cold).

Trim sample stopped at a comparator decision
  One trim run (ss_cold, sample 11) stopped with a time step too small at
  1.67 us, where the comparator resolved the last stage trial from nearly
  equal inputs, at trtol 7. At trtol 6 it ran through, and another sample took
  60 s against 59 s at 7 (development reruns of the same decks), so the bench
  runs at trtol 6; all 48 samples ran (trim bench at the four corners).

Solver stall in one trim sample
  One trim run (ss_hot, sample 9) stopped with a time step too small at 5 ns,
  on a thermal node of a bias_gen resistor, while bias_gen was off. A 1 Tohm
  shunt on every node (option rshunt) let it run; it carries 1 pA at 1 V.
  Since the extraction drops the resistor bodies' capacitor-only nodes, the
  trim bench runs all 48 samples without it (CI run of revision cd58319).

Level accuracy
--------------

Replica's linear term
  A replica of the signal squarer's own size, fed with the set point as a DC
  differential input, regulated 12 mismatch samples from -1.13 to +0.88 dB
  (development block runs at tt, squarer core with an ideal tail). A squarer
  computes (v + a)(v + b) with a and b the offsets of its lower pair and quad.
  For a tone the term in v averages out, but for the replica's DC input it
  scales the set point, and a trim at zero input cannot see it. The replica is
  now sixteen times the signal squarer's widths and current, which keeps the
  current density and the law and quarters the mismatch: 12 samples span
  -0.49 to +0.51 dB at tt and -0.43 to +0.47 dB at ss_cold (level bench, first
  cut). It costs 0.24 mA.

Replica drawn as one device
  With the replica's sixteen-fold devices drawn as one wide device each, the
  level bench still regulated 12 samples at ss_cold from -1.11 to +0.65 dB,
  and one sample of the CI run missed the 1 dB row (88.0 mVpp). A replica of
  sixty-four times, drawn the same way, gave the same spread (level bench
  samples at ss_cold with a development netlist). The kit draws width and
  length mismatch once a device, 4 and 2 nm, which at 0.13 um a wide device
  averages no better than a narrow one. The replica is now four units of four
  times the signal squarer, drawn apart: -0.81 to +0.47 dB over the 48 samples
  of the four corners (level bench). A quad of twice the width in both
  squarers, tried first, changed nothing (level bench, same seeds at ss_cold).

Long-channel replica
  A replica of the same current with four times the width and length had a
  quarter of the mismatch, but its square law against the signal squarer's
  ranged from 0.99 to 1.61 over the corners (development block runs, locked
  and crossed corners), because at 0.13 um the signal squarer's law depends
  on short-channel effects. The replica keeps the signal squarer's length.

Lower pair out of saturation
  With one gate bias for the lower pair and the quad, the lower pair had
  -22 mV of Vsd over Vdsat at ss_cold (development block run). The coupling
  now feeds the lower pair and the quad through separate capacitors, and the
  replica cell biases the lower gates 0.12 V above the quad's: 57 mV at
  ss_cold, 57 mV at ss_hot (level bench).

Bias resistors loading the stage
  Two sets of 8.2 k bias resistors with 2.2 pF coupling, one for each gate
  set, loaded stage 2's outputs as 4.1 k a side and took 0.36 dB from the gain
  at 100 MHz (20.27 to 19.92 dB, ac bench, tt). Each set is now 16.4 k with
  1.1 pF, the same corner and the same resistive load as one 8.2 k set. The
  longer rsil adds capacitance: the bandwidth from the passband at ss_hot is
  437 MHz (ac bench).

Residual of the detector search
  The search ends on the largest code that reads low, so its residual lay
  between 0 and one step below the balance (level bench, 12 samples at tt:
  -1.70 to -0.11 mV). A fixed extra unit of the dac only moved the code that
  the search found. The extra unit is now steered into the positive tap only
  once hold falls, which puts the residual within half a step either side.

OTA output on the stage output
  The first sequence held the OTA's output at outn from reset to done, so the
  OTA's current, up to its 10 uA tail with the detector unbalanced, would have
  loaded outn during the stage search by up to 4 mV, about 0.4 mV at the input.
  Found by reading the sequence before simulation. ota_rst now rises only in
  the reset clocks of the detector trials.

Where the trim holds
  The error OTA's DC gain is about 20 (109 uS against 5.6 uS, tt), because the
  NMOS mirror's output conductance stays near 4 uS at 10 uA for any length
  from 2 to 8 um (development block runs). So the trim holds at the OTA output
  voltage where the search reads it, and the loop's balance moves by the
  distance to vctl over 20. Held at outn, which sits at vcm near the top of
  the regulated vctl, the level at vset 0.15 V fell against 0.30 V and the
  proportion missed by 0.64 dB (loop bench, tt). Held at the OTA's own mirror
  node, the search read 3.7 mV off at ss_cold (level bench), since that node
  is highest where vctl is lowest. A tap at 0.9 vcm in gain_ctrl's ladder, the
  middle of vctl at every corner, took each reset's charge into vcm, which
  swung by 0.3 V and upset the detector (trim bench, tt, with the detector
  outputs probed). The reference is now mid, 0.9 of the outputs' common mode
  through 2 kohm from each output with 10 pF, switched in for the whole
  calibration. The OTA's gain is now about 200 (Level climbing with the input
  at fast transistors hot), so where the trim holds matters far less.

Whole circuit under the level bench
  The whole circuit regulates 0.2 to 0.5 dB under the level bench's nominal
  level (93.6 against 98.3 mVpp at tt, 97.7 against 99.3 at ff_cold, CI run
  of b81d858), and the gap is the detector search: in the whole circuit it
  ends on code 32 at tt, ss_hot and ss_cold and 30 at ff_cold, where the
  level bench's search, on operating points, ends on 30, 30, 30 and 29. Two
  steps of 1.43 mV against a balance of 27 mV are 0.49 dB. Its first trial
  keeps the top bit: after the stage search the OTA's output is reset from
  0.8 V and then stays flat, where the later trials rise (system bench
  variant at tt with the OTA's output and mid probed, before and after the
  OTA was made symmetrical). At an earlier revision the gap was 0.08 to
  0.16 dB with a similar difference of codes (runs/level_system.md); what made
  up for it then was not isolated. Not mended; the whole circuit's level row
  holds (93.6 mVpp least).

Reset charge into outn
  Resetting the OTA's output to outn alone dumped the comparator's input
  charge into one stage output: a 60 mV spike that the detector squared, so its
  output was still 1 to 3 mV off when the integration began (trim bench, tt,
  probed). The reset now lasts three clocks and goes to mid.

Comparator kickback on one side
  With its negative input on mid and its positive input on the OTA's output, a
  high impedance, the comparator's kickback moved only the positive input and
  turned decisions over: the search ended on 27 where the level bench gives 31
  (trim bench, tt, probed). Both inputs are now let go while it fires, so the
  kickback lands alike on the two hold capacitors, as it does on the stage
  outputs in the stage search.

Comparator
----------

Slow decision with long input devices
  A single 2 um-long input pair let its drains dip to -0.6 V and took 7 ns to
  decide, because the channel charge was drawn from drain nodes held at vss by
  the reset devices. The pair is built from 0.5 um units.

Offset from the output latch
  A NOR latch driven straight from the StrongARM outputs added 0.2 mV of
  systematic offset, since its input load depended on the state it held.
  Inverters now buffer the outputs into a NAND latch.

Cross-coupled NMOS offset
  The cross-coupled NMOS mismatch reached the input almost undivided (1 to
  2 mV sigma) while the outputs hovered near the NMOS threshold with the pair in
  triode. Narrow long NMOS and wide short PMOS cut their share to 0.07 mV.

Input pair drawn as one device
  Drawn as one device a side, the pair alone gave 0.45 to 0.62 mV sigma,
  because the kit draws a length error per instance. Sixteen separate units a
  side give about 0.3 mV.

Kick through the source resistance
  The pair's turn-on kick through 1 kohm halved the differential at the gates.
  A 1.35 pF MIM capacitor on each input holds it.

Bench time and measurement
  The first comparator run took 8.5 minutes because a 20 ps transient step also
  capped the solver's step (1 ns now), and a measure of v(srcp, srcn) failed on
  the space in the name (a difference vector now).

Model
-----

Stage response fitted without x
  Fitting x, the zero and the output pole together to stage 1's response at
  maximum gain ran off to an x of 1e9 with the zero at 0 Hz (model bench,
  tt), because stage 1's response shows no lift that would fix x. x is now
  read from the source nodes, which follow the input by x/(1 + x), and only
  the zero and the output pole are fitted. x is 0.283 at tt, and k comes out
  at 14.91, close to the 14.9 that the resistors' 2 RL/Rs gives.

Logistic gain law
  With x in proportion to a logistic tail share, the model stood 0.47 dB above
  the transistors at vctl 0.25 V (model bench, tt), where the pair leaves weak
  inversion. x now follows the share to a fitted power (1.55 and 1.63 for the
  two stages at tt), which leaves 0.04 dB on the stage runs.

Feedthrough at the end of the control range
  With the gain law alone, the model fell 0.79 dB below the transistors at
  -24 dB (vctl 0.475 V, model bench, tt), where what stage 2 still passes with
  its tail off (-31.8 dB at 100 MHz) adds to its gain. The
  model carries that path as ft2, from stage 2's gain at vctl 0.7 V, and the
  worst difference at tt fell to 0.18 dB.

Planted fault too weak
  A stage 2 instance line copied from stage 1, with its second tail gate on
  vdd, moved gain_err_db only to 1.22 dB at tt, because that tail is one
  seventh of the stage's. The planted model fault swaps stage 2's tail and
  bleed gate pins instead, which gives 22.8 dB at tt.

Planted fault hidden by the common-mode loop
  The planted gain fault gave gain_ctrl's tail diode a whole stage tail's
  width, which cut the tails to a seventh. With the common-mode loop the
  replica, a mirror of the same diode, falls by the same factor and the loop
  restores the current, so the fault would no longer show. The fault now gives
  the replica's tail device a stage tail's width instead, and the loop then
  holds the stages at a twelfth of their current: 3.5 dB at tt (ac bench,
  schematic stage).

Layout
------

Source wiring as large as Rs
  Resistance extraction of the first drawn stage put about 25 ohm a side
  between the pair's sources and the head of Rs, against Rs/2 of 30 ohm, for
  8.86 dB against 10.02 dB with capacitance only (stage bench, tt). Rs sat at
  the top of the cell and Cs at the bottom, joined through metal4, the tail
  tracks and the rails with 2 to 4 cuts a via. The redrawn stage puts Rs
  across the axis between the pair rows and Cs on the same source straps,
  with about 60 cuts a level at the heads: 2.2 ohm a side (solved from
  the extraction's resistor network in an unrecorded development script) and 0.13 dB
  (``make stage-rc``, runs/stage_rc.md).

Shorter Rs shorting the source nodes
  With Rs at 36 um by 5 um the head pads of the redrawn stage landed on the
  vdd straps and the extraction shorted srcp and srcn to vdd. Rs keeps 41.6 um
  and widens to 5.78 um for the same resistance.

Bleed well left floating
  At 70 um by 1 um the bleed rows shrank to about 10 um a side and their vdd
  tracks stopped short of the vdd straps, so LVS found the bleed well as a net
  of its own. The tracks now run out to the straps whatever the bleed width.

Antenna on the dac's bit lines
  The kit's antenna deck found the b0 to b2 switch gates at ratios of 514,
  545 and 289 against 200, from Metal3 bit lines running the height of the
  cell. Dropping to a lower metal near the gate does not help, because the
  deck counts every layer up to the one it checks. Each line now reaches its
  gate over a 2 um Metal4 bridge, which leaves the Metal3 run off the gate
  until Metal4, where only the bridge counts: 65.6 at worst, in a
  development run of the deck with its limit lowered to report every gate.

Gate stubs through the device
  LVS found every gate of the 0.13 um stage units tied to its drain. The stub
  routine took the first gate bar of its list instead of the bar on the side
  asked for, so the stub crossed the device. The bars are sorted by position.

Metal spacing in the stage
  DRC reported M2.b and M3.b where gate stubs ran 0.15 um beside the gate
  contact pads, where 0.2 um dummy ties left notches to the pads, where the
  generator's full-length metal2 strips of the 2 um bleeds came near their own
  gate pads, and where two output tracks ran 0.2 um apart. Stubs are snapped
  onto a contact of their own unit, the ties are 0.31 um wide, the bleeds take
  partial via coverage and the tracks were moved apart.

Resistor guard ring against EXTBlock
  The kit's rsil guard ring lies 0.2 um from EXTBlock, where EXTB.c asks for
  0.31 um. The loads and Rs are drawn without the ring, with a row of
  substrate taps of their own.

Output capacitance of the first stage layout
  The first drawing put 137 fF on each output, 90 fF of it to the stage's own
  source node, from drain strips beside source strips over the source-tied
  well, and the chain bandwidth at ss_hot fell to 435 MHz (ac bench,
  extracted). Partial contact coverage on the pair and bleeds, drain vias only
  under the output tracks and output tracks only over their own units give
  47 fF and 502 MHz.

Offset at the 100 mVpp point, drawn stage
  With the stage drawn, offset_agc_point reached 3.56 mV at ff_cold sample 12
  (offset bench, extracted). The kit draws its length and width mismatch once
  a device, and the pair, main tails and bleeds were each drawn as two devices
  a side, while at the 100 mVpp point neither the pair's current factor nor
  the tail or bleed currents are the ones the trim saw. Drawing them as ten,
  six and eight devices a side gives 1.56 mV worst (ff_cold sample 6,
  extracted). The attempts are in runs/offset_agc_attempts.rst.

Input wiring on the wider pair
  Splitting the pair quadrants stretched the inp and inn tracks from 13.8 to
  16.6 fF and the chain bandwidth at ss_hot fell to 499.5 MHz (ac bench,
  extracted). The tracks now run only between their stubs, for 14.0 fF and
  501.3 MHz.

Latch-up spacing at the split bleeds
  DRC reported LU.a at the inner bleed units, 21.75 um from the end taps, once
  the quadrants grew to 21 um. A vdd tap strip on the axis of each bleed row
  mends it.

Latch-up spacing at the dac's switches
  DRC reported LU.a at the steering pairs, 23 um from the nearest well tap
  where 20 um is allowed, because the row taps end at the array's edge. Two
  1 um tap strips run either side of the switch column, at equal distance so
  that iup and idn keep the same neighbours.

Supply coupling through the dac's bit nodes
  The drawn dac raised the supply gain at tt from -55.8 dB to -49.8 dB at
  50 MHz (psrr bench, code 31, extracted). Every bit track crosses all six
  active rows and picks up 9 to 47 fF to vdd and to the master's gate line,
  which follows vdd at high frequency, and this does not scale with the bit's
  weight. It is not mended: the supply rejection row is met with this coupling
  in (-36.0 dB worst, ss_cold sample 10, extracted, in the CI run of the
  drawn-core revision), and shielding the tracks towards vss is the next step
  if a part needs more margin.
