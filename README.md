# belvar

belvar is the baseband variable-gain amplifier, with automatic gain control, for the I channel of a broadband receiver on IHP SG13G2. Two PMOS-input stages with RC source degeneration amplify the mixer output by up to 20 dB. A squaring detector, an error OTA and a loop capacitor hold the output at 100 mVpp differential for vset 0.25 V, rising with vset, because the OTA compares the detector with a replica squarer that takes its input from vset. Each time the block is enabled, two six-bit successive-approximation searches trim the first stage's offset and then the detector's, before the loop is released.

```
 en clk range[1:0]                                                     done, overrange
   |   |     |                                                               ^
   v   v     v        code[5:0]                                              |
 +---------+  +----------+                                                   |
 | sar_cal |->| trim_dac |  short, hold, cmp_*, ota_rst, dcode[5:0] ---------+
 |  (SV)   |  +----+-----+
 +----^----+       | (into the stage 1 source nodes)
      | cmp        v
 inp ->[short]->[vga_stage 1]--->[vga_stage 2]--+--------------------------------------> outp, outn
 inn                  ^                ^        |
                      | tail, bleed    |        +--||-->[squarer]-->[det_load]--vdp,vdn-->[error_ota]
                      +---[gain_ctrl]--+        |  (AC coupled)      (dcode dac)   vrp,vrn-->  |
                          |    ^                |                  vset-->[replica]           |
                   vcm <--+    |                +-->[iso]-->[strongarm]<--[iso]<-- ota output +-- vctl
                               +------------------------------------------------- (Cloop, hold clamp)
 [bias_gen] feeds every block from one constant-gm core.
```

## Results

The table is spec/table.md of the CI run of revision b81d858 on a clean clone (`make test`, which runs `signoff run signoff/belvar.toml` at tt, ss_hot, ss_cold and ff_cold, with 12 fixed-seed mismatch samples on the offset, comparator, supply and level rows). vga_stage and trim_dac are drawn, and every analog bench simulates their extracted netlists (capacitance only); the other cells are schematics with estimated wire loads. signoff calls such a mixed run "on the schematic", so the gain and bandwidth rows, which the specification states after extraction, carry the extracted signal path in every figure. The level bench runs the squarers, det_load and the error OTA from their schematics, the model rows compare the Verilog-A model with the transistor netlists, the logic rows are RTL in Icarus, and the flow rows are the routed sar_cal. The rows after the flow's are the project's own: the gain and bandwidth with margin, the output common mode, the error OTA's headroom where the loop regulates, the gain against supply at a fixed vctl, the common-mode loop's damping, and the rows of the earlier work on offset and level. The verdict of that run is SIGNOFF PASS for signoff/belvar.toml, and the drawn cells' own configurations end SIGNOFF PASS too: stage gain at 100 MHz at least 10.0 dB (limit 9 dB, ff_cold) and the dac's worst DNL 0.058 LSB (limit 0.5 LSB, 12 samples a corner). The crossed corners, signoff/belvar_crossed.toml, end SIGNOFF PASS: gain at least 19.34 dB, bandwidth at least 533 MHz and the level bench's level 98.5 to 100.1 mVpp at all eight. At ff transistors with bcs passives and 85 C, the whole circuit's output spread is 0.05 dB at 1.08 V and 0.03 dB at 1.32 V (row crossed_spread there), inside the specification's 1 dB. The open items that the datasheet describes stand in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Maximum gain at 100 MHz, extracted | at least 18 | 19.692 | dB | ff_cold | 19.692 | 20.468 | met on the schematic |
| Bandwidth at maximum gain into the detector, extracted | at least 400 | 527.26 | MHz | ss_hot | 527.26 | 879.99 | met on the schematic |
| Bandwidth at maximum gain, extracted (stretch) | at least 500 | 527.26 | MHz | ss_hot | 527.26 | 879.99 | met on the schematic (stretch) |
| Input-referred noise at 100 MHz, from .noise (stretch) | at most 5 | 3.2958 | nV/rtHz | ss_hot | 2.1487 | 3.2958 | met on the schematic (stretch) |
| Whole circuit after calibration: output spread, 20 to 100 mVpp at 200 MHz, typical | at most 1 | 0.0236 | dB | tt | 0.0236 | 0.0236 | met on the schematic |
| Output amplitude spread, 20 to 100 mVpp differential at 200 MHz | at most 1 | 0.1394 | dB | ff_cold | 0.0236 | 0.1394 | met on the schematic |
| Regulated output amplitude, differential (printed) | no limit | 93.636 | mVpp | tt | 93.636 | 97.673 | measured on the schematic (stretch) |
| Settling to within 1 dB of final amplitude after a 20 to 100 mVpp step | at most 2 | 0.3015 | us | ss_hot | 0.0964 | 0.3015 | met on the schematic |
| AGC loop phase margin, loop assembled from transistor block runs at the corner | at least 60 | 76.58 | deg | ff_cold | 76.58 | 88.53 | met on the schematic |
| Input-referred offset after trim, magnitude | at most 3 | 0.2778 | mV | ff_cold sample 1 | 0.0022 | 0.2778 | met on the schematic |
| Input-referred offset before trim, magnitude (printed) | no limit | 0.442 | mV | tt sample 1 | 0.0303 | 3.0523 | measured on the schematic (stretch) |
| Comparator offset referred to its input, magnitude | at most 1.5 | 1.0667 | mV | ff_cold sample 7 | 0 | 1.0667 | met on the schematic |
| Supply to differential output gain, DC to 50 MHz, maximum gain, supply through 1 ohm | at most -30 | -30.857 | dB | ss_cold sample 4 | -53.39 | -30.857 | met on the schematic |
| Power at maximum gain, typical | at most 8 | 5.0419 | mW | tt | 5.0419 | 5.0419 | met on the schematic |
| Constant-gm reference within 2 percent of its final current after en rises | at most 1 | 0.098998 | us | ss_hot | 0.056 | 0.098998 | met on the schematic |
| Model gain against the transistors at 100 MHz, worst over the control range | at most 1 | 0.1765 | dB | ss_hot | 0.1329 | 0.1765 | met on the schematic |
| Self-checking bench failures of the calibration logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and antenna violations of the calibration logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack, slow corner, 5 percent derate | at least 0 | 0.3428 | ns | tt | 0.3428 | 0.3428 | met |
| Worst setup or hold slack, fast corner, 5 percent derate | at least 0 | 0.1126 | ns | tt | 0.1126 | 0.1126 | met |
| Maximum gain at 100 MHz with 1 dB over the specification, extracted stage and dac | at least 19 | 19.692 | dB | ff_cold | 19.692 | 20.468 | met on the schematic |
| Bandwidth from the passband at maximum gain, 20 MHz over the stretch, extracted stage and dac | at least 520 | 527.26 | MHz | ss_hot | 527.26 | 879.99 | met on the schematic |
| Output common mode, least over the 20, 100 and 45 mVpp levels | at least 0.28 | 0.314 | V | ss_cold | 0.314 | 0.3779 | met on the schematic |
| Output common mode, greatest over the 20, 100 and 45 mVpp levels | at most 0.4 | 0.3786 | V | ss_hot | 0.3145 | 0.3786 | met on the schematic |
| Vsd over Vdsat of every biased device of the error ota, least over the loop's operating points at vset 0.15 and 0.3 V | at least 50 | 63.96 | mV | ss_hot | 63.96 | 75.85 | met on the schematic |
| Chain gain change at 100 MHz and fixed vctl for 100 mV of vdd, worst over 0 to 14 dB of gain | at most 1 | 0.92498 | dB | tt | 0.34207 | 0.92498 | met on the schematic |
| Output common-mode loop: undershoot after a 2 uA step into the replica node, share of the step, at maximum gain and vctl 0.32 V | at most 10 | 5.8614 | percent | ff_cold | 0.62858 | 5.8614 | met on the schematic |
| Input-referred offset at the trimmed code, the larger of maximum gain and the 100 mVpp point | at most 3 | 2.0933 | mV | ss_hot sample 10 | 0.10298 | 2.0933 | met on the schematic |
| Share of a source offset trimmed away by calibration, plus and minus 3 mV at the source | at most 10 | 7.8858 | percent | ss_hot | 2.2975 | 7.8858 | met on the schematic |
| Model's regulated level against the transistors at 20, 45 and 100 mVpp, 200 MHz, worst | at most 0.5 | 0.2295 | dB | ss_hot | 0.1102 | 0.2295 | met on the schematic |
| Regulated level at vset 0.25 V after the detector trim, within 1 dB of 100 mVpp, detector and loop blocks | at least 89.13, at most 112.2 | 94.285 | mVpp | ff_cold sample 1 | 94.285 | 106.25 | met on the schematic |
| Detector offset after trim, signal against replica, sigma as a share of the balance at vset 0.15 V | at most 6.67 | 5.1148 | percent | ff_cold, sigma of 12 samples | 2.4415 | 5.1148 | met on the schematic |
| Vsd over Vdsat of the squarers' lower pairs, signal and replica, least over vset 0.15 to 0.3 V | at least 50 | 59.161 | mV | ss_hot | 59.161 | 95.612 | met on the schematic |
| Vsd over Vdsat of the error ota's tails, least over vset 0.15 to 0.3 V | at least 50 | 304.51 | mV | ss_hot | 304.51 | 575.03 | met on the schematic |
| Whole circuit: regulated level at vset 0.25 V within 1 dB of 100 mVpp | at least 89.13, at most 112.2 | 93.636 | mVpp | tt | 93.636 | 97.673 | met on the schematic |
| Level at vset 0.30 V against 0.15 V, departure from proportional | at least -0.5, at most 0.5 | 0.2639 | dB | ss_cold | 0.1994 | 0.2639 | met on the schematic |

![Output and vctl of the system bench at tt](doc/system_tt.png)

Output difference and vctl of the system bench at tt in the same run (extracted stages and dac, other cells schematic): calibration with the input quiet until done at 2.29 us, then 200 MHz at 20, 100 and 45 mVpp. The datasheet, doc/datasheet.rst, has the frequency response at the corners, the model against the transistors, the model's dynamic-range sweep, the offsets before and after calibration and the level after the detector trim.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | Analog supply, 1.08 to 1.32 V |
| vddd | supply | Supply of the calibration logic and its drivers, same range |
| inp, inn | input | Differential input from the I mixer, DC coupled. Its common mode must follow vcm within 30 mV |
| vcm | output | Replica of the output common mode, held at 0.32 to 0.38 V over the four corners (up to 0.43 V with fast transistors hot at 1.08 V), a high-impedance reference for the mixer's common-mode loop |
| outp, outn | output | Differential output, loaded by the detector and up to 50 fF per side |
| vset | input | AGC set point, 0.15 to 0.30 V referred to vss. The regulated level is 100 mVpp at 0.25 V and rises with vset. On the whole circuit it does not follow vset in proportion within 0.5 dB, because the detector search ends up to two steps high, which lowers the level at 0.15 V more than at 0.30 V. The input is a pair of rsil dividers, about 28 kohm incremental, so a source resistance of 100 ohm moves the level by under 0.02 dB. The pin current reaches about 8 uA into the pin at 0.30 V and reverses near 0.15 V with fast transistors hot, so the source must sink as well as source. |
| en | input | Low turns off the bias and resets the logic. It is not a power-down: the signal path keeps drawing current after en falls, until gain_ctrl's compensation node discharges by leakage. It must be low while the supplies ramp. A rising edge starts calibration |
| clk | input | Calibration clock, 10 to 50 MHz |
| range[1:0] | input | Full scale of the trim DAC, static. It rises from 00 to 11, and at range 01 it falls short of plus or minus 7.5 mV at the input. |
| done | output | Calibration finished and the loop released |
| overrange | output | Set with done when either search ended on code 000000 or 111111, so the offset may lie beyond its trim range; cleared while en is low |

The input must be quiet during calibration, as it is while a receiver is being enabled, because the input short is a shunt switch. Calibration takes 114 clocks after en rises (2.3 us at 50 MHz). If clk stops during calibration, the logic holds its state, so the input stays shorted, the loop stays clamped at maximum gain and done stays low until the clock resumes; dropping en restarts calibration.

The subcircuit belvar (spice/belvar.spice, with spice/belvar_analog.spice, spice/vga_core.spice and the leaf cells) takes these ports in the order vdd vss vddd inp inn outp outn vcm vset en clk range1 range0 done overrange. It runs the calibration logic through d_cosim, so the simulation needs build/cosim/sar_cal_cosim.so (`make cosim`), and its model line names that library from $ROOT, which signoff sets to the project's root.

## Design

Each gain stage is a PMOS pair with split tails joined by Rs in parallel with Cs, and rsil loads to vss. The zero 1/(Rs Cs) sits just under the output pole, so the bandwidth rises by about 1 + gm Rs/2 at the cost of the same factor in gain. Gain control acts on the tail current: a weak-inversion steering pair in gain_ctrl divides a current between the tail mirror and the bleed mirror, and a PMOS bleed into each load supplies what the tail gives up, so the load current stays fixed across gain. The tail current, and so the gain, is exponential in vctl, which keeps the loop gain nearly constant in dB.

The output common mode is held by a loop in gain_ctrl. A replica of one stage side, a fourteenth of its tail and bleed into fourteen times its load, gives vcm, and an amplifier compares vcm with a reference vcmref and sets the current that the steering pair divides. vcmref adds 0.3 of an NMOS gate-source voltage, which falls with temperature and rises in slow silicon, to the bias current into rsil, which does the opposite, so the output common mode stays between 0.31 and 0.38 V at the four corners and moves under a millivolt with gain (system bench). A constant-gm bias alone would let it follow 1/(mobility times resistance), from 0.25 V at ss_cold to 0.45 V with fast transistors hot, and take the gain down with it at the cold corners. The steering pair's reference is 0.7 vcmref, so the regulated vctl still sits near the detector trim's mid point.

The detector is a PMOS Gilbert cell with its gates tied as a squarer, AC coupled from the outputs, with its lower pair and its quad biased apart so that the lower pair keeps its Vsd at ss_cold. Its output currents flow into det_load, 27 kohm rsil loads with a ripple filter, low enough that the quad keeps most of its Vsd with fast transistors hot. The set point is a replica squarer of sixteen times the signal squarer's widths and current, drawn as four separate units, which takes a DC differential input of 0.129 vset from rsil dividers and makes the same square law with about half the mismatch. Its loads share a 91 ohm resistor to vss that lifts them by as much as the detector trim's current lifts det_load's, so both squarers sit at one output common mode at every corner. A sine of peak A balances a DC input of A/sqrt(2), so the level is a ratio of resistors times vset over process, supply and temperature. The error OTA is symmetrical: two equal PMOS pairs, the signal detector against the replica, drain into NMOS diodes whose bleeds take seven eighths of each side's current, and mirrors carry the rest to the output, so that the output's conductance is small and the DC gain is about 200 (loop bench). The level therefore moves by well under 0.1 dB over the vctl that 20 to 100 mVpp use. The OTA integrates onto a 5 pF loop capacitor behind 3 kohm, whose zero holds the phase margin where the crossover is highest, through a switch that is open during calibration.

The trim DAC steers 63 binary-weighted units into one or the other stage 1 source node. A differential current there acts at the input as I Rs/2 whatever the gain, so the trim holds as the loop lowers the gain. During calibration a 360 um NMOS shunts the inputs, strong enough that under a tenth of a mixer offset reaches the input and is trimmed as belvar's own. The StrongARM comparator reads the output polarity through isolation switches, and its inputs are held at vss outside calibration.

The detector's own offset, signal against replica with the OTA included, is trimmed after the stage by a second search into a 6-bit DAC in det_load (plus and minus 45 mV in 1.43 mV steps at the detector output), with the input still shorted and the replica's input shorted. The OTA serves as the comparator's preamplifier: each trial holds the OTA's output at mid, 0.9 of the outputs' common mode and the middle of the regulated vctl at every corner, then lets it integrate for a clock, and the same comparator reads it against mid. One more unit enters the positive tap once hold falls. On the whole circuit the search ends up to two steps high at tt, ss_hot and ss_cold, because its first trial keeps the top bit.

| Cell | Kind | Function |
|---|---|---|
| vga_stage | xschem, drawn | Gain stage, used twice |
| gain_ctrl | xschem | Steering pair, tail and bleed mirrors, vcm replica and the output common-mode loop |
| bias_gen | xschem | Constant-gm reference with start-up, off while en is low |
| trim_dac | xschem, drawn | 6-bit PMOS current DAC with range scaling |
| squarer | xschem | Signal squarer with its AC coupling, current outputs |
| replica | xschem | Set-point dividers, replica squarer and its loads, the detector's bias |
| det_load | xschem | Detector loads, ripple filter and the detector trim DAC |
| error_ota | xschem | Error amplifier, loop switch and loop capacitor |
| strongarm | xschem | Comparator with SR latch |
| cal_switch | xschem | Input short, vctl clamp, comparator isolation, OTA reset and input hold |
| vga_core, belvar_analog | SPICE | Signal path, and the analog top with the logic's drivers on vddd |
| belvar | SPICE | The IP: belvar_analog with sar_cal through d_cosim, with exactly the ports above |
| sar_cal | SystemVerilog | Synchroniser, 64-clock wait, six stage trials, six detector trials, release |

The full description, with the calibration sequence clock by clock and every row's figures at the four corners, is in doc/datasheet.rst.

## Model

model/belvar.va is a Verilog-A model of the gain path and the loop for OpenVAF, continuous-time only: each stage's gain law against the tail gates, its zero of Rs Cs with the pole that the degeneration moves, its output pole and its limiting, the signal detector's square law with its input coupling and poles, the replica's square law on its DC input, the OTA's transconductance on their difference into the loop capacitor, and the pole from vctl to the tail gates. The model bench (benches/model.tcl) takes every parameter from block runs at the corner that signoff sets, with the stages assembled from the leaf cells: each stage's x and k from the swings of its source nodes and outputs against vctl, the detector's law from a 50 MHz tone and the replica's from a DC sweep of vset. It compares the model's chain gain at 100 MHz with belvar's own signal path at vctl points that no fit used (model_gain), and the model's regulated level at 20, 45 and 100 mVpp, 200 MHz, with the transistors' level found as the level bench finds it (model_level). `make model-sweep` runs that bench at the four corners and then the model's dynamic-range sweep from 2 mVpp to 1 Vpp, and records both in runs/model_sweep.md.

## Calibration logic

sar_cal has two benches in Icarus, run together as the logic bench (benches/logic.tcl). The self-checking bench (benches/sar_cal_tb.sv) wraps the logic in a model of the analog side, with an input offset, the chain gain, the trim DAC at each range setting, a detector offset with its own DAC, and a comparator with its own offset, and checks both codes found against the ones the DACs' thresholds give, the overrange flag, the sequence of every output clock by clock, en dropped in the wait and in every trial, and the reset state while en is low. The reset test (benches/sar_cal_reset_tb.sv) starts every flop unknown with en low and counts unknown outputs, then raises en with cmp unknown until the comparator first fires and counts unknown outputs through done, with the clock running and with it stopped. The flow bench (flow/flow.tcl) takes sar_cal through the kit's stock OpenROAD flow in $FLOW_HOME with sg13g2_stdcell, repairing at the slow and fast Liberty corners, stops before the flow's lvs step, and times the routed design at each corner with the flow's parasitics and a 5 percent derate, printing setup and hold slack apart. `make flow` reruns it into build/flow, where flow.log and timing_slow.log and timing_fast.log hold its reports.

## Layout

vga_stage and trim_dac are drawn by Magic Tcl scripts in layout/, which place the kit's device generators and draw the wiring. Each script takes its device sizes from variables at its top, which match the schematic, and runs in a few seconds.

In vga_stage the pair is common centroid in two rows inside a substrate guard ring, with dummies at both ends of every pair and tail row. Rs lies across the mirror axis between the pair rows, and the Cs columns sit on the same source straps, so the wiring between the pair's sources and the head of Rs is about 2.2 ohm a side against Rs/2 of 25 ohm, solved from the resistor network of Magic's resistance extraction in a development script that is not recorded (Magic's resistance extraction, `make stage-rc`, runs/stage_rc.md: it costs the stage 0.13 dB of gain and 5 percent of bandwidth at tt against the capacitance-only netlist). The loads are four bars in ABBA order, the bleeds sit between the loads and the pair, vdd and vss are rails along the top and bottom edges, and every pin is on metal at the cell's edge. Wires and cuts are sized for 1.5 mA a side against the current limits of the process specification (Section 2.15), which no deck checks. In trim_dac the unit sources form an array with the larger bits' units spread about its centre, each bit line reaches its switch gate over a short Metal4 bridge so that the long Metal3 run never hangs on a gate, vdd and vss are edge rails, and every pin is at the bottom edge.

Each drawn cell has a configuration of its own (signoff/vga_stage.toml, signoff/trim_dac.toml) with DRC, LVS and one row on the cell alone, and every bench of signoff/belvar.toml simulates the extracted netlist. That netlist is Magic's flat extraction with capacitance, so mirror-image nodes carry equal capacitance, turned by scripts/pex.tcl into one instance with m for each drawn device (Magic gives every finger a device of its own, which made the trim bench about twice as slow), with each node's junction area and the kit's mismatch draw kept for each drawn device. The capacitor-only nodes of the rsil bodies are dropped, because the resistor model carries that capacitance, so no bench needs rshunt. signoff itself runs no antenna rules for kind analog, so `make antenna`, part of `make test`, runs the kit's antenna deck on every drawn cell and fails on any item.

![vga_stage](doc/vga_stage_layout.png) ![trim_dac](doc/trim_dac_layout.png)

The two pictures are the drawn layouts, from the scripts in layout/.

## Setup

The project needs ngspice 45, xschem, Magic, Netgen, KLayout, Verilator, OpenVAF, Icarus Verilog, OpenROAD with Yosys and the OpenROAD flow scripts in $FLOW_HOME, tclsh with tcllib, gnuplot, the SG13G2 kit in $PDK_ROOT, and `signoff`, the sign-off tool that judges every row of the specification. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that what failed is listed in signoff/pending.

    make          # netlists, layouts, extraction, the logic library, the model, and the whole circuit at tt with build/plots/system_tt.png
    make test     # tcltest cases, then signoff run on each configuration in signoff/

Runs too long for CI are make targets that write their result under runs/, misses too: `make comparator-300` (comparator offset, 300 samples at tt), `make trim-agc-point` (calibration with a 100 mVpp tone holding the loop, 12 samples at tt), `make dac-range11` (signal path and calibration at range 11 at ss_cold) `make crossed` (block benches and the whole circuit at the crossed corners of runs/crossed_corners.toml, which add ss transistors with wcs passives at -20 C and 1.32 V (ss_cold_high) and tt at 85 C and 1.08 V (tt_hot_low) to those of signoff/belvar_crossed.toml), `make stage-rc` (the stage bench on Magic's resistance and capacitance extraction of vga_stage at tt and ss_cold, against the capacitance-only netlist), `make model-sweep` (the model bench at the four corners and the model's dynamic-range sweep) and `make level-samples` (the whole circuit with the level bench's 12 seeds at tt and ss_cold, beside the level bench; a seed draws a different part in each netlist, so they compare as distributions). `make flow` reruns the flow bench outside signoff. After `make test`, `make datasheet-plots` redraws the datasheet's figures from that run. `make layout-png` redraws the pictures of the drawn cells with KLayout and ImageMagick.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | Leaf cells |
| layout | Magic scripts of the drawn cells |
| spice | vga_core, belvar_analog and belvar |
| rtl | sar_cal and its d_cosim wrapper |
| model | The Verilog-A model |
| flow | The flow script of sar_cal, its configuration and constraints |
| benches | Testbenches: plain ngspice decks, the loop, model and logic command benches, and the logic's SystemVerilog benches |
| scripts | Measurements, fits, the model sweep, the extraction merge, the antenna check and the pictures, in Tcl |
| tests | tcltest cases, their inputs in tests/cases and the planted faults in tests/faults |
| signoff | The configurations, the locked limits, the cells they share (signoff/parts) and the pending list |
| runs | Recorded runs and the attempts on rows still open |
| doc | Datasheet, design review, design failures and the pictures |
