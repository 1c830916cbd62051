belvar
======

belvar is the baseband variable-gain amplifier, with automatic gain control,
of the I channel of a broadband receiver on IHP SG13G2. Two PMOS stages with
RC source degeneration amplify the mixer output by up to 20 dB, and a loop
made of a squaring detector, an error OTA and a loop capacitor holds the
differential output at about 100 mVpp. On transistors the output moves by
0.30 dB at most from 20 to 100 mVpp at 200 MHz, and the model keeps it
within 1.2 dB from 20 mVpp to 1 Vpp at every corner. Each time the block is
enabled, a six-bit successive-approximation search trims the first stage's
offset before the loop is released. The block draws 4.8 mW from 1.2 V at
maximum gain.

.. code-block:: text

    en clk range[1:0]                                                 done
      |   |     |                                                       ^
      v   v     v        code[5:0]                                      |
    +---------+  +----------+                                           |
    | sar_cal |->| trim_dac |  short, hold, cmp_en ---------------------+
    |  (SV)   |  +----+-----+
    +----^----+       | (into the stage 1 source nodes)
         | cmp        v
    inp ->[short]->[vga_stage 1]--->[vga_stage 2]--+---------------------------> outp, outn
    inn                  ^                ^        |
                         | tail, bleed    |        +--||-->[detector]--vdp,vdn-->[error_ota]<-- vset
                         +---[gain_ctrl]--+        |  (AC coupled)                   |
                             |    ^                +-->[iso]-->[strongarm]           +-- vctl (Cloop, hold clamp)
                      vcm <--+    +--------------------------------------------------+
    [bias_gen] feeds every block from one constant-gm core.

Design
------

Measured figures in this section come from the CI run of revision cc8ed8b, with
vga_stage and trim_dac extracted and the other cells schematic, except the
detector's poles, which the model bench fitted on the same netlists in
``make model-sweep``.

Signal path
  Each gain stage is a PMOS pair (280 um by 0.13 um a side) with split tails
  joined by Rs (60 ohm, rsil) in parallel with Cs (5.8 pF, MIM), and rsil
  loads of 433 ohm to vss. The stage gain is k x/(1 + x), where
  x = gm Rs/2 and k = 2 RL/Rs is about 14.9. The zero 1/(Rs Cs) sits near the
  output pole, so the bandwidth rises by about 1 + x at the cost of the same
  factor in gain. Stage 1 gives the share of its tail on its second gate to
  the trim DAC, which steers that current into one source node or the other.

Gain control
  A weak-inversion steering pair in gain_ctrl divides a fixed current between
  the tail mirror and the bleed mirror. A PMOS bleed into each load supplies
  what the tail gives up, so the load current, and with it the output common
  mode, stays put across gain. Raising vctl lowers the gain. The tail current,
  and so the gain, falls exponentially with vctl over most of the range, which
  keeps the loop's crossover within a factor of 3.5 over 20 to 100 mVpp and
  both set point ends at every corner (loop bench).

Gain loop
  The detector is a PMOS Gilbert cell with its gates tied as a squarer, AC
  coupled from the outputs, with rsil loads and two RC poles at 10 to 19 MHz
  and 51 to 90 MHz. The error OTA has two PMOS pairs on one mirror load: one
  compares vdp with vdn, the other vset with vss, so the loop settles where
  the detector's output difference matches the set point. It integrates onto
  a 21.6 pF loop capacitor at vctl.

Offset calibration
  A differential current into the stage 1 source nodes acts at the input as
  I Rs/2 whatever the gain, so the trim holds as the loop lowers the gain. The
  DAC steers 63 binary-weighted PMOS units, and range[1:0] scales the unit
  current. During calibration a 360 um NMOS shunts the inputs, the loop is
  clamped at maximum gain, and a StrongARM comparator reads the output
  polarity through isolation switches. Its inputs are held at vss the rest of
  the time.

Bias
  A constant-gm reference with an rsil resistor sets every current, so gm RL
  stays nearly constant over process and temperature. It is off while en is
  low and starts within 0.1 us of en rising.

Calibration logic
  sar_cal is synthesisable SystemVerilog (24 flops). Its outputs drive the
  analog cells through kit standard cells on vddd. In simulation it runs in
  ngspice through d_cosim with Verilator. It also goes through the kit's stock
  OpenROAD flow with sg13g2_stdcell (104 cells after synthesis, a 105 um by
  105 um die), where it closes at 50 MHz at the slow and fast Liberty corners
  with a 5 percent derate.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - Analog supply
   * - vddd
     - supply
     - Supply of the calibration logic and its drivers
   * - inp, inn
     - input
     - Differential input from the I mixer, DC coupled
   * - vcm
     - output
     - Replica of the output common mode, a high-impedance reference for the
       mixer's common-mode loop
   * - outp, outn
     - output
     - Differential output
   * - vset
     - input
     - AGC set point, referred to vss
   * - en
     - input
     - Low powers the block down and resets the logic; a rising edge starts
       calibration
   * - clk
     - input
     - Calibration clock
   * - range1, range0
     - input
     - Full scale of the trim DAC, static
   * - done
     - output
     - Calibration finished and the loop released

The subcircuit belvar (spice/belvar.spice) takes its ports in the order vdd
vss vddd inp inn outp outn vcm vset en clk range1 range0 done.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Note
   * - vdd and vddd
     - 1.08 to 1.32 V
     - 1.2 V typical
   * - Temperature
     - -20 to 85 C
     -
   * - Input common mode
     - vcm plus or minus 30 mV
     - vcm is 0.25 to 0.42 V over the corners
   * - Source resistance
     - 50 ohm a side
     - as simulated
   * - Output load
     - 50 fF a side
     - besides the detector and comparator inside
   * - vset
     - 0.15 to 0.30 V
     - 0.25 V regulates to about 105 mVpp at tt
   * - clk
     - 10 to 50 MHz
     - only during calibration
   * - range[1:0]
     - 00, 01, 10, 11
     - trim range plus or minus 3.75, 7.5, 11.25 and 15 mV at the input
   * - Input during calibration
     - quiet
     - the input short is a shunt, so a signal is not removed

Enable and calibration
----------------------

en must be low while the supplies ramp. With en low the bias is off, the code
is 100000, short, hold and cmp_en are high and done is low; these states are
set asynchronously when en falls, at any time. After en rises, the logic
counts rising clock edges as follows.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Clock edge
     - Event
   * - 1 and 2
     - en passes the two-flop synchroniser
   * - 3 to 66
     - 64 clocks of wait with the input shorted and vctl clamped, while the
       bias and the stages settle (1.28 us at 50 MHz, longer than the bias
       start-up)
   * - 67 to 69
     - trial of bit 5, which is already set: cmp_clk rises at edge 68 and the
       bit is kept or cleared at edge 69
   * - 70 to 84
     - trials of bits 4 to 0, three clocks each. A bit is set at the last edge
       of the previous trial, so the DAC settles for two clocks before
       cmp_clk rises, and the comparator has one clock before its result is
       read. A high result (output still positive) clears the bit
   * - 84
     - short, hold and cmp_en fall and done rises; the loop acquires from
       maximum gain

At 50 MHz done rises 83 clock periods after the first clock edge with en
high, 1.66 to 1.68 us after en. In the system bench en rises at 0.1 us and
done at 1.77 us.

Performance
-----------

The figures below come from the CI run of revision cc8ed8b on a clean clone
(``make test``, which runs ``signoff run`` on each configuration in signoff/),
at the four corners of the specification: tt (1.2 V, 27 C), ss_hot (1.08 V,
85 C), ss_cold (1.08 V, -20 C) and ff_cold (1.32 V, -20 C), with 12
fixed-seed mismatch samples a corner on the offset, comparator and supply
rows. The table was written by ``scripts/datasheet_table.tcl`` from that run's
spec/values.csv. Typical is the figure at tt, or the median of its samples.
A printed row has no limit, and its highest figure stands under Worst and its
lowest under Best. In the Netlist column, "extracted and schematic" means
that vga_stage and trim_dac are simulated from their extracted netlists
(capacitance only) and every other cell from its schematic with estimated
wire loads. The verdict of that run is SIGNOFF PASS for signoff/belvar.toml,
signoff/vga_stage.toml and signoff/trim_dac.toml, with every planted fault
caught.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Typical (tt)
     - Best
     - Unit
     - Netlist
   * - Maximum gain at 100 MHz, extracted
     - at least 18
     - 18.79 (ss_cold)
     - 20.28
     - 20.62 (ff_cold)
     - dB
     - extracted and schematic
   * - Bandwidth at maximum gain into the detector, extracted
     - at least 400
     - 501.3 (ss_hot)
     - 657.6
     - 841.8 (ff_cold)
     - MHz
     - extracted and schematic
   * - Bandwidth at maximum gain, extracted (stretch)
     - at least 500 (stretch)
     - 501.3 (ss_hot)
     - 657.6
     - 841.8 (ff_cold)
     - MHz
     - extracted and schematic
   * - Input-referred noise at 100 MHz, from .noise (stretch)
     - at most 5 (stretch)
     - 3.436 (ss_hot)
     - 2.653
     - 2.077 (ff_cold)
     - nV/rtHz
     - extracted and schematic
   * - Whole circuit after calibration: output spread, 20 to 100 mVpp at 200 MHz, typical
     - at most 1
     - 0.3042 (tt)
     - 0.3042
     - 0.3042 (tt)
     - dB
     - extracted and schematic
   * - Output amplitude spread, 20 to 100 mVpp differential at 200 MHz
     - at most 1
     - 0.3042 (tt)
     - 0.3042
     - 0.1363 (ff_cold)
     - dB
     - extracted and schematic
   * - Regulated output amplitude, differential (printed)
     - printed
     - 114.2 (ss_hot)
     - 104.9
     - 87.48 (ss_cold)
     - mVpp
     - extracted and schematic
   * - Settling to within 1 dB of final amplitude after a 20 to 100 mVpp step
     - at most 2
     - 0.6764 (ss_hot)
     - 0.3914
     - 0.2014 (ff_cold)
     - us
     - extracted and schematic
   * - AGC loop phase margin, loop assembled from transistor block runs at the corner
     - at least 60
     - 80.01 (ff_cold)
     - 85.07
     - 87.22 (ss_hot)
     - deg
     - extracted and schematic
   * - Input-referred offset after trim, magnitude
     - at most 3
     - 0.2732 (ff_cold sample 10)
     - 0.0837
     - 0.0049 (ss_hot sample 8)
     - mV
     - extracted and schematic
   * - Input-referred offset before trim, magnitude (printed)
     - printed
     - 2.663 (ff_cold sample 4)
     - 0.6694
     - 0.0078 (tt sample 3)
     - mV
     - extracted and schematic
   * - Comparator offset referred to its input, magnitude
     - at most 1.5
     - 1.067 (ff_cold sample 7)
     - 0.2667
     - 0 (tt sample 4)
     - mV
     - schematic
   * - Supply to differential output gain, DC to 50 MHz, maximum gain, supply through 1 ohm
     - at most -30
     - -36.03 (ss_cold sample 10)
     - -43.55
     - -52.59 (ff_cold sample 12)
     - dB
     - extracted and schematic
   * - Power at maximum gain, typical
     - at most 8
     - 4.776 (tt)
     - 4.776
     - 4.776 (tt)
     - mW
     - extracted and schematic
   * - Constant-gm reference within 2 percent of its final current after en rises
     - at most 1
     - 0.09371 (ss_hot)
     - 0.0696
     - 0.0525 (ff_cold)
     - us
     - extracted and schematic
   * - Model gain against the transistors at 100 MHz, worst over the control range
     - at most 1
     - 0.3151 (ff_cold)
     - 0.1846
     - 0.1078 (ss_cold)
     - dB
     - model against extracted and schematic
   * - Self-checking bench failures of the calibration logic
     - at most 0
     - 0 (tt)
     - 0
     - 0 (tt)
     - 
     - RTL
   * - Unknown outputs after reset, Icarus
     - at most 0
     - 0 (tt)
     - 0
     - 0 (tt)
     - 
     - RTL
   * - Routing and antenna violations of the calibration logic
     - at most 0
     - 0 (tt)
     - 0
     - 0 (tt)
     - 
     - routed layout
   * - Worst setup or hold slack, slow corner, 5 percent derate
     - at least 0
     - 0.3466 (tt)
     - 0.3466
     - 0.3466 (tt)
     - ns
     - routed layout
   * - Worst setup or hold slack, fast corner, 5 percent derate
     - at least 0
     - 0.1157 (tt)
     - 0.1157
     - 0.1157 (tt)
     - ns
     - routed layout
   * - Input-referred offset at the trimmed code, the larger of maximum gain and the 100 mVpp point
     - at most 3
     - 1.646 (ff_cold sample 6)
     - 0.3818
     - 0.03094 (ss_cold sample 12)
     - mV
     - extracted and schematic
   * - Share of a source offset trimmed away by calibration, plus and minus 3 mV at the source
     - at most 10
     - 6.624 (ss_hot)
     - 3.761
     - 2.609 (ff_cold)
     - percent
     - extracted and schematic

The drawn cells are also judged alone, in their own configurations, on their
extracted netlists.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Typical (tt)
     - Best
     - Unit
     - Netlist
   * - Gain of one stage at 100 MHz, maximum gain, loaded by the next stage, extracted
     - at least 9
     - 10.01 (ss_hot)
     - 10.02
     - 10.64 (ss_cold)
     - dB
     - extracted
   * - Worst differential nonlinearity over the 64 codes at range 01, with mismatch
     - at most 0.5
     - 0.05808 (ss_cold sample 2)
     - 0.03019
     - 0.01053 (ss_hot sample 4)
     - LSB
     - extracted

Figures
-------

.. figure:: frequency_response.png

   Signal path at maximum gain, loaded by the detector and 50 fF a side, with
   the input common mode 30 mV below vcm, at the four corners. ac bench of the
   CI run of revision cc8ed8b, extracted and schematic.

.. figure:: model_gain_tt.png

   Chain gain at 100 MHz against vctl at tt: belvar's signal path (extracted
   and schematic) and the model with the parameters of the same run. Circled
   points are those compared for gain_err_db. Drawn by the model bench in
   ``make model-sweep`` (runs/model_sweep.md).

.. figure:: model_sweep.png

   Model: output level and settling to 1 dB against input amplitude, after
   the step from a settled 20 mVpp, with each corner's parameters.
   ``make model-sweep`` (runs/model_sweep.md, runs/model_sweep_levels.csv).

.. figure:: system_tt.png

   Whole circuit with the calibration logic at tt: calibration with the input
   quiet until done at 1.77 us, then 200 MHz at 20, 100 and 45 mVpp. The
   upper trace is outp - outn and the lower one vctl. system bench of the CI
   run of revision cc8ed8b, extracted and schematic.

.. figure:: offset_trim.png

   Input-referred offset magnitude before and after calibration over the 12
   mismatch samples at each corner. trim bench of the CI run of revision
   cc8ed8b, extracted and schematic.

.. figure:: vga_stage_layout.png

   vga_stage as drawn by layout/vga_stage.tcl (``make layout-png``).

.. figure:: trim_dac_layout.png

   trim_dac as drawn by layout/trim_dac.tcl (``make layout-png``).

The figures of the CI run are redrawn by ``make datasheet-plots`` after
``make test``.

Model
-----

model/belvar.va is a Verilog-A model of the gain path and the loop at carrier
level, written for OpenVAF without events. Differential signals are single
node voltages. Its equations are the following.

- Control: vctl reaches the tail gates through one pole, fctl.
- Gain law of each stage: the tail share s = 1/(1 + exp((vtail - v0)/vs))
  sets x = xa + xb s^al, and the gain is k x/(1 + x). xa is the floor that the
  trim DAC's current leaves in stage 1.
- Stage response: (1 + s/wz)/((1 + s/(wz (1 + x)))(1 + s/wo)), the zero of
  Rs Cs with its pole moved up by 1 + x, then the output pole. Stage 2 adds
  what it still passes with its tail off, ft2 times the derivative of its
  input.
- Limiting: each stage passes a (1 + x) vov tanh(vin/((1 + x) vov)), since
  the pair steers its whole tail at an input of (1 + x) vov.
- Detector: a high-pass at fhp, then vd0 + kd v^2, then poles fd1 and fd2.
- Error OTA: imax tanh(gm (vdet - bal0 - bal1 vset)/imax) into cloop at vctl,
  with a soft clamp at the rails of its output swing.

The model bench (benches/model.tcl) takes every parameter from block runs at
the corner that signoff sets. The stage runs are assembled from the leaf
cells, with the DAC at code 100000 and the real loads, and give each stage's
gain law at 30 MHz from vctl 0 to 0.7 V, x from the swing of its source nodes,
its response at maximum gain from 30 MHz to 3 GHz, and its DC transfer. The
detector runs give its square law from 40 to 160 mVpp, its poles from its
tail current and its input corner. The OTA runs give its balance at both set
point ends, its transconductance, its saturated current and the loop
capacitor. A run of the signal path gives the control pole. The bench then
compares the model's chain gain at 100 MHz with belvar's own signal path
(spice/vga_core.spice with its loads) at every 25 mV of vctl, from maximum
gain to the first point at or below -20 dB, which regulates 1 Vpp to
100 mVpp, and prints the worst difference as gain_err_db. The values below
were fitted in ``make model-sweep`` (runs/model_sweep.md) from block runs with
vga_stage and trim_dac extracted and the other cells schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Stage 1 gain at maximum gain (dB)
     - 10.34
     - 10.03
     - 9.64
     - 10.50
   * - Stage 2 gain at maximum gain (dB)
     - 10.01
     - 9.63
     - 9.24
     - 10.23
   * - x at maximum gain
     - 0.283
     - 0.269
     - 0.255
     - 0.290
   * - Stage 1 zero and output pole (MHz)
     - 463, 522
     - 373, 429
     - 375, 533
     - 528, 631
   * - Stage 2 zero and output pole (MHz)
     - 402, 1212
     - 239, 873
     - 353, 1179
     - 664, 1699
   * - Stage 1 linear input range (mV)
     - 238
     - 226
     - 187
     - 256
   * - Detector constant (V/V^2)
     - 27.7
     - 26.6
     - 31.7
     - 26.6
   * - Detector poles (MHz)
     - 13.7, 68.4
     - 10.1, 51.4
     - 13.9, 64.7
     - 18.9, 90.3
   * - Detector input corner (MHz)
     - 7.8
     - 5.3
     - 7.3
     - 11.5
   * - OTA transconductance (uS)
     - 91.5
     - 61.1
     - 81.3
     - 139.7
   * - Loop capacitor with parasitics (pF)
     - 23.4
     - 24.6
     - 25.4
     - 22.8
   * - Control pole (MHz)
     - 46.0
     - 31.5
     - 7.5
     - 67.3
   * - gain_err_db (dB)
     - 0.18
     - 0.12
     - 0.11
     - 0.32

Open items
----------

These items of signoff/pending are not met or not covered by a row. Each is
printed in every CI run.

- The detector's output offset has a sigma of about 14 mV against the 37 mV
  that 100 mVpp gives (block run, tt), so the regulated level moves from part
  to part. No row holds it yet.
- At ss transistors with bcs resistors and capacitors, -20 C and 1.08 V, the
  gain at 100 MHz is 17.43 dB, under the 18 dB limit (``make crossed``,
  runs/crossed_belvar.md, extracted and schematic). The output common mode
  sits at 0.26 V there. Not mended.
- At ff transistors with wcs resistors and capacitors, 85 C and 1.08 V, the
  output spread is 2.25 dB and the regulated level 205 mVpp (same run),
  because the detector's conversion gain falls hot. The loop bench cannot
  place its operating points there. Not mended.

The corners of the specification are the four above, so the crossed corners
are records and gate nothing. Only vga_stage and trim_dac are drawn; every
other cell is a schematic with estimated wire loads, and the extraction is
capacitance only. The bandwidth stretch row is met by 1.3 MHz at ss_hot. The
noise row comes from .noise of the signal path at maximum gain. sar_cal is
routed and timed by the flow bench on its own, and the flow's GDS has not been
checked against the kit's DRC deck.
