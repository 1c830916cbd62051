Design failures
===============

Each entry is a failure met while designing belvar: what failed, its cause and
its fix. Figures are from schematic simulations at the corner named.

Signal path
-----------

Stage gain short of the budget
  With a 250 um by 0.15 um pair and a 72 ohm degeneration resistor the chain
  gave 18.1 dB at 100 MHz (tt). The pair's output resistance in parallel with
  the 440 ohm load took about 1 dB a stage. The pair became 280 um by 0.13 um
  and Rs 60 ohm, with Cs re-tuned to 5.8 pF, for 20.5 dB and 700 MHz.

Common-mode replica reading 0.1 V high
  vcm was 0.45 V while the stage outputs sat at 0.34 V (tt). The replica's tail
  device saw 0.75 V across it and the real tails 0.35 V, and at 0.13 um the
  current differs by a quarter. A diode-connected pair replica was put in
  series, so the replica tail sees the same drain voltage as the stage tails.

Tail current low at the slow corners
  With a plain diode the stage tails carried 0.48 mA instead of 0.75 mA at
  ss_cold, for the same reason: the 0.13 um diode and the tails had different
  drain voltages. The tail diode now has a pair replica in series, driven from
  vcm, which gives it the tails' drain voltage.

Gain control out of the OTA's output range
  The first gain control steered with an NMOS pair and reached maximum gain
  with vctl above 0.75 V, where the PMOS-input error OTA's output leaves
  saturation. The steering pair became PMOS, maximum gain moved to vctl near
  vss, and the hold clamp pulls vctl to vss.

Bleed current at maximum gain
  In moderate inversion the steering pair could not fully turn off the bleed
  side, which kept 56 uA in each bleed at ss_cold. The pair was widened into
  weak inversion (120 um by 0.3 um).

Clamp into the bias ladder
  A clamp of vctl to a tap of the gain control's reference ladder would have
  pushed the OTA's output current into the reference and raised the stage
  currents by half during calibration. The clamp goes to vss instead.

Simulation time
---------------

System run too slow
  A 2.3 us system run took 8.8 minutes. A transient step of 50 ps also became
  the largest step, so the quiet calibration part was computed at 50 ps. With
  a 0.5 ns step argument the solver picks about 80 ps on the 200 MHz tone and
  larger steps elsewhere, which made the run three times faster.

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
