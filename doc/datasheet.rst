belvar
======

belvar is the baseband variable-gain amplifier, with automatic gain control,
of the I channel of a broadband receiver on IHP SG13G2. Two PMOS stages with
RC source degeneration amplify the mixer output by up to 20 dB, and a loop
made of a squaring detector, an error OTA and a loop capacitor holds the
differential output at 100 mVpp for vset 0.25 V. The OTA compares the
detector with a replica squarer fed from vset, so the level is a ratio of
resistors times vset over process, supply and temperature. Each time the
block is enabled, two six-bit successive-approximation searches trim the
first stage's offset and then the detector's, before the loop is released.
The block draws 5.04 mW from 1.2 V at maximum gain.

.. code-block:: text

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

Design
------

Measured figures in this section come from the CI run named under
Performance, with vga_stage and trim_dac extracted and the other cells
schematic, unless an item names another run.

Signal path
  Each gain stage is a PMOS pair (240 um by 0.13 um a side) with split tails
  joined by Rs (52 ohm, rsil 41.6 um by 5.78 um) in parallel with Cs (8.7 pF,
  MIM), and rsil loads of 440 ohm to vss (two pieces of 77.4 um by 2.5 um,
  with their contacts). The stage gain is k x/(1 + x), where x = gm Rs/2 and
  k = 2 RL/Rs is about 17. The zero 1/(Rs Cs) sits just under the output
  pole, so the bandwidth rises by about 1 + x at the cost of the same factor
  in gain. The pair is narrower than its gm/Id alone would ask, and the bleeds
  are 70 um by 1 um, because the pair's gate and drain and the bleeds' drains
  are most of the load that sets the bandwidth at ss_hot. Stage 1 gives the
  share of its tail on its second gate to the trim DAC, which steers that
  current into one source node or the other.

Gain control
  A weak-inversion steering pair in gain_ctrl divides a current between the
  tail mirror and the bleed mirror. A PMOS bleed into each load supplies what
  the tail gives up, so the load current stays put across gain. Raising vctl
  lowers the gain. The steering reference vref is a tap at 0.7 vcmref, so the
  regulated vctl lies near mid (0.9 of the outputs' common mode) at every
  corner. The tail current, and so the gain, falls exponentially with vctl
  over most of the range, which keeps the loop's crossover within a factor of
  5.1 over 20 to 100 mVpp and both set point ends at every corner (loop
  bench: 0.97 to 4.92 MHz at ff_cold, 0.38 to 1.71 MHz at ss_hot).

Output common mode
  A replica of one stage side (a fourteenth of its tail and bleed into
  fourteen times its load) gives vcm, and an amplifier in gain_ctrl compares
  vcm with vcmref and sets the current that the steering pair divides, so the
  outputs sit at vcmref at every gain. ictl from bias_gen flows straight into
  the reference divider, which makes vcmref 16.5 kohm times ictl plus 0.15 of
  an NMOS gate-source voltage. The first term follows 1/(mobility times
  resistance) and the second falls with temperature and rises in slow
  silicon, so the outputs sit between 0.31 and 0.38 V over the four corners.
  The loop's dominant pole is a 10.8 pF capacitor, which gives it 63 degrees
  or more of phase margin at 3.5 to 9.6 MHz, at maximum gain and at vctl
  0.32 V (loop broken at the steering sink in a development deck, tt, ss_hot,
  ss_cold and ff_cold, schematic stage).

Detector and set point
  The signal squarer is a PMOS Gilbert cell with its gates tied, AC coupled
  from the outputs through 1.1 pF and 16.4 kohm to each of its two gate sets.
  Its lower pair takes gate bias 0.12 V above the quad's, which leaves the
  lower pair 50 mV or more over Vdsat at every corner. Its output currents
  flow into det_load: rsil loads of 27 kohm with a 3.75 kohm tap, a 14 kohm
  ripple filter, and the detector trim DAC at the taps. The loads are low
  enough that the quads keep 106 mV or more over Vdsat at the four corners
  (level bench, every sample); with fast transistors hot they still fall 45
  to 50 mV short (Open items). The replica cell divides vset by rsil
  dividers into a DC differential input of 0.129 vset, about two squarer bias
  levels, for a replica squarer of sixteen times the signal squarer's widths
  and current with loads of a sixteenth, drawn as four units of four times.
  It thus has the signal squarer's current density and square law with about
  half its mismatch: the kit draws width and length mismatch once a device,
  so only separate units average it. The replica's loads share a 91 ohm
  resistor to vss, which lifts them by as much as the trim DAC's current,
  12 uA into the taps, lifts det_load's, so both squarers sit at one output
  common mode at every corner and keep one square law. A sine of peak A
  gives the mean square of a DC input of A/sqrt(2), so the loop settles where
  the output's peak is 1.55 times the replica's input.

Error OTA and loop capacitor
  The error OTA is a symmetrical OTA with two equal PMOS pairs of 40 um by
  1 um on 10 uA tails: vdp and vdn against vrp and vrn, both at the
  detector's output common mode. The pairs drain into NMOS diodes, and a
  bleed at each diode takes 8.75 uA of its side's 10 uA, so the mirrors to
  the output, one of them through a PMOS mirror, run on 1.25 uA. The output's
  conductance is that of two small mirrors, and the DC gain is 174 to 234 at
  tt and 158 or more at the four corners over the loop's operating points
  (loop bench, ota_dc_gain), so the level hardly follows vctl: the spread
  over 20 to 100 mVpp is 0.14 dB or less at the four corners (system bench).
  Every biased device keeps 64 mV or more over Vdsat at those points (loop
  bench, ota_device_headroom). The OTA integrates onto a 5 pF loop capacitor
  behind 3 kohm at vctl, through a transmission gate that is open during
  calibration. The resistor's zero near 10 MHz holds the phase margin where
  the crossover is highest (ff_cold), while the flat loop gain above it stays
  under 0.5; the phase margin is 76.6 degrees or more (loop bench). The OTA
  delivers 2.8 to 5.3 uA at most over the four corners (model bench), because
  a diode whose side falls under its bleed current stops conducting.

Offset calibration
  A differential current into the stage 1 source nodes acts at the input as
  I Rs/2 whatever the gain, so the trim holds as the loop lowers the gain. The
  DAC steers 63 binary-weighted PMOS units, and range[1:0] scales the unit
  current. During calibration a 360 um NMOS shunts the inputs, the loop is
  clamped at maximum gain, and a StrongARM comparator reads the output
  polarity through isolation switches. Its inputs are held at vss the rest of
  the time.

Detector calibration
  The detector's offset, signal squarer against replica with the error OTA
  included, is 9 to 13 mV sigma before trim (level bench codes, 12 samples
  a corner). After the stage search, with the input still shorted and the
  replica's input shorted, a second search sets a 6-bit DAC of 0.19 uA units
  in det_load, which spans plus and minus 45 mV at the detector output in
  steps of 1.43 mV, 3.4 sigma of that offset at ff_cold; a search that ends
  at a code end sets overrange. The error OTA is the comparator's preamplifier: the loop
  switch is open, the OTA's output is held at mid, 0.9 of the outputs' common
  mode (2 kohm from each output, 10 pF), for three clocks while the DAC and
  the detector settle, then integrates for one clock, and the comparator
  reads it against mid. Mid is the middle of the regulated vctl at every
  corner. One more unit enters the positive tap once hold falls. On the
  whole circuit the search ends up to two steps high at tt, ss_hot and
  ss_cold, because its first trial keeps the top bit. A detector offset
  of d at the OTA's input moves the regulated level by 10 log10(1 - d/B) dB,
  where B is the detector's output at the balance (about 27 mV at vset 0.25 V
  and 9.6 mV at 0.15 V, tt).

Bias
  A constant-gm reference with an rsil resistor sets every current. Its PMOS
  pair is cascoded from a diode-referenced gate, so the short pair sees no
  supply through its drain, and ictl, a long mirror of the core, moves
  0.6 percent for 100 mV of supply (DC operating point from 1.08 to 1.32 V at
  tt, ss_cold and ff_cold, schematic). The reference is off while en is low and
  starts within 0.1 us of en rising.

Calibration logic
  sar_cal is synthesisable SystemVerilog (33 flops). Its outputs drive the
  analog cells through kit standard cells on vddd. In simulation it runs in
  ngspice through d_cosim with Verilator. It also goes through the kit's stock
  OpenROAD flow with sg13g2_stdcell (186 cells after synthesis, a 123.9 um
  square die with its inputs on the top edge and its outputs on the bottom),
  where it closes at 50 MHz at the slow (1.08 V, 125 C) and fast (1.32 V,
  -40 C) Liberty corners with a 5 percent derate.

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
     - AGC set point, referred to vss; a resistive input (rsil dividers)
   * - en
     - input
     - Low turns off the bias and resets the logic. It is not a power-down:
       the signal path keeps drawing current after en falls, until
       gain_ctrl's compensation node discharges by leakage. A rising edge
       starts calibration
   * - clk
     - input
     - Calibration clock
   * - range1, range0
     - input
     - Full scale of the trim DAC, static
   * - done
     - output
     - Calibration finished and the loop released
   * - overrange
     - output
     - Set with done when either search ended on code 000000 or 111111, so
       the offset may lie beyond its trim range; cleared while en is low

The subcircuit belvar (spice/belvar.spice) takes its ports in the order vdd
vss vddd inp inn outp outn vcm vset en clk range1 range0 done overrange.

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
     - vcm is 0.32 to 0.38 V over the four corners, up to 0.43 V with fast transistors hot at 1.08 V
   * - Source resistance
     - 50 ohm a side
     - as simulated
   * - Output load
     - 50 fF a side
     - besides the detector and comparator inside
   * - vset
     - 0.15 to 0.30 V
     - 0.25 V regulates to 100 mVpp; the level rises with vset, and on the
       whole circuit it departs more than 0.5 dB from proportional between
       0.15 and 0.30 V, because the detector search ends up to two steps high.
       The input is about 28 kohm incremental, so a source of 100 ohm moves
       the level by under 0.02 dB. The pin current reaches about 8 uA into
       the pin at 0.30 V and reverses near 0.15 V with fast transistors hot,
       so the source must sink as well as source
   * - clk
     - 10 to 50 MHz
     - only during calibration
   * - range[1:0]
     - 00, 01, 10, 11
     - Full scale of the trim DAC, static. It rises from 00 to 11, and at
       range 01 it falls short of plus or minus 7.5 mV at the input.
   * - Input during calibration
     - quiet
     - the input short is a shunt, so a signal is not removed

Enable and calibration
----------------------

en must be low while the supplies ramp. With en low the bias is off, both
codes are 100000, short, hold, cmp_en and cmp_sig are high, and cmp_det,
ota_rst, done and overrange are low; these states are set asynchronously when
en falls, at any time. After en rises, the logic counts rising clock edges as
follows.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Clock edge
     - Event
   * - 1 and 2
     - en passes the two-flop synchroniser
   * - 3 to 66
     - 64 clocks of wait with the input shorted, vctl clamped and the
       replica's input shorted, while the bias and the stages settle (1.28 us
       at 50 MHz, longer than the bias start-up)
   * - 67 to 69
     - stage trial of bit 5, which is already set: cmp_clk rises at edge 68
       and the bit is kept or cleared at edge 69
   * - 70 to 84
     - stage trials of bits 4 to 0, three clocks each. A bit is set at the
       last edge of the previous trial, so the DAC settles for two clocks
       before cmp_clk rises, and the comparator has one clock before its
       result is read. A high result (output still positive) clears the bit
   * - 84
     - the comparator's inputs move from outp and outn to the OTA's output and
       mid (cmp_sig falls, cmp_det rises), and ota_rst rises
   * - 85 to 89
     - detector trial of bit 5, already set: ota_rst holds the OTA's output at
       mid for three clocks and falls at edge 87, so that the OTA integrates
       for one clock; at edge 88 cmp_det falls, letting both comparator inputs
       go, and cmp_clk rises; the bit is kept or cleared at edge 89. A high
       result (the detector reads above the replica) clears the bit
   * - 90 to 114
     - detector trials of bits 4 to 0, five clocks each, the next bit set and
       ota_rst and cmp_det raised at the last edge of the previous trial
   * - 114
     - short, hold, cmp_en, cmp_det and ota_rst fall and done rises; overrange
       rises if either code ended at 000000 or 111111. The replica takes vset,
       the half step enters the detector DAC, the loop switch closes and the
       loop acquires from maximum gain

At 50 MHz done rises 113 clock periods after the first clock edge with en
high, 2.26 to 2.28 us after en. In the system bench en rises at 0.02 us and
done at 2.29 us.

If clk stops during calibration, the logic holds its state: the input stays
shorted, the loop stays clamped at maximum gain and done stays low until the
clock resumes, and calibration then continues where it stopped. Dropping en
restarts it. An offset beyond a trim range ends that search at a code end;
the loop is still released, and overrange says so.

Performance
-----------

The figures below come from the CI run of revision b81d858 on a clean clone
(``make test``, which runs ``signoff run`` on each configuration in signoff/),
at the four corners of the specification: tt (1.2 V, 27 C), ss_hot (1.08 V,
85 C), ss_cold (1.08 V, -20 C) and ff_cold (1.32 V, -20 C), with 12
fixed-seed mismatch samples a corner on the offset, comparator, supply and
level rows. The table was written by ``scripts/datasheet_table.tcl`` from that run's
spec/values.csv. Typical is the figure at tt, or the median of its samples.
A printed row has no limit, and its highest figure stands under Worst and its
lowest under Best. In the Netlist column, "extracted and schematic" means
that vga_stage and trim_dac are simulated from their extracted netlists
(capacitance only) and every other cell from its schematic with estimated
wire loads. The rows of gain and bandwidth with margin, output common mode,
gain against supply and the common-mode loop's undershoot are the project's
own, from its signal-path margin work, and so is the error OTA's headroom
where the loop regulates. The verdict of that
run is SIGNOFF PASS for signoff/belvar.toml, signoff/vga_stage.toml and
signoff/trim_dac.toml, with every planted fault caught.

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
     - 19.69 (ff_cold)
     - 20.15
     - 20.47 (ss_cold)
     - dB
     - extracted and schematic
   * - Bandwidth at maximum gain into the detector, extracted
     - at least 400
     - 527.3 (ss_hot)
     - 687.2
     - 880 (ff_cold)
     - MHz
     - extracted and schematic
   * - Bandwidth at maximum gain, extracted (stretch)
     - at least 500 (stretch)
     - 527.3 (ss_hot)
     - 687.2
     - 880 (ff_cold)
     - MHz
     - extracted and schematic
   * - Input-referred noise at 100 MHz, from .noise (stretch)
     - at most 5 (stretch)
     - 3.296 (ss_hot)
     - 2.658
     - 2.149 (ff_cold)
     - nV/rtHz
     - extracted and schematic
   * - Whole circuit after calibration: output spread, 20 to 100 mVpp at 200 MHz, typical
     - at most 1
     - 0.0236 (tt)
     - 0.0236
     - 0.0236 (tt)
     - dB
     - extracted and schematic
   * - Output amplitude spread, 20 to 100 mVpp differential at 200 MHz
     - at most 1
     - 0.1394 (ff_cold)
     - 0.0236
     - 0.0236 (tt)
     - dB
     - extracted and schematic
   * - Regulated output amplitude, differential (printed)
     - printed
     - 97.67 (ff_cold)
     - 93.64
     - 93.64 (tt)
     - mVpp
     - extracted and schematic
   * - Settling to within 1 dB of final amplitude after a 20 to 100 mVpp step
     - at most 2
     - 0.3015 (ss_hot)
     - 0.1564
     - 0.0964 (ff_cold)
     - us
     - extracted and schematic
   * - AGC loop phase margin, loop assembled from transistor block runs at the corner
     - at least 60
     - 76.58 (ff_cold)
     - 81.22
     - 88.53 (ss_hot)
     - deg
     - extracted and schematic
   * - Input-referred offset after trim, magnitude
     - at most 3
     - 0.2778 (ff_cold sample 1)
     - 0.0968
     - 0.0022 (ss_hot sample 2)
     - mV
     - extracted and schematic
   * - Input-referred offset before trim, magnitude (printed)
     - printed
     - 3.052 (ff_cold sample 9)
     - 0.7571
     - 0.0303 (tt sample 3)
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
     - -30.86 (ss_cold sample 4)
     - -43.58
     - -53.39 (ff_cold sample 2)
     - dB
     - extracted and schematic
   * - Power at maximum gain, typical
     - at most 8
     - 5.042 (tt)
     - 5.042
     - 5.042 (tt)
     - mW
     - extracted and schematic
   * - Constant-gm reference within 2 percent of its final current after en rises
     - at most 1
     - 0.099 (ss_hot)
     - 0.0726
     - 0.056 (ff_cold)
     - us
     - extracted and schematic
   * - Model gain against the transistors at 100 MHz, worst over the control range
     - at most 1
     - 0.1765 (ss_hot)
     - 0.1329
     - 0.1329 (tt)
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
     - 0.3428 (tt)
     - 0.3428
     - 0.3428 (tt)
     - ns
     - routed layout
   * - Worst setup or hold slack, fast corner, 5 percent derate
     - at least 0
     - 0.1126 (tt)
     - 0.1126
     - 0.1126 (tt)
     - ns
     - routed layout
   * - Maximum gain at 100 MHz with 1 dB over the specification, extracted stage and dac
     - at least 19
     - 19.69 (ff_cold)
     - 20.15
     - 20.47 (ss_cold)
     - dB
     - extracted and schematic
   * - Bandwidth from the passband at maximum gain, 20 MHz over the stretch, extracted stage and dac
     - at least 520
     - 527.3 (ss_hot)
     - 687.2
     - 880 (ff_cold)
     - MHz
     - extracted and schematic
   * - Output common mode, least over the 20, 100 and 45 mVpp levels
     - at least 0.28
     - 0.314 (ss_cold)
     - 0.3659
     - 0.3779 (ss_hot)
     - V
     - extracted and schematic
   * - Output common mode, greatest over the 20, 100 and 45 mVpp levels
     - at most 0.40
     - 0.3786 (ss_hot)
     - 0.3665
     - 0.3145 (ss_cold)
     - V
     - extracted and schematic
   * - Vsd over Vdsat of every biased device of the error ota, least over the loop's operating points at vset 0.15 and 0.3 V
     - at least 50
     - 63.96 (ss_hot)
     - 73.04
     - 75.85 (ff_cold)
     - mV
     - extracted and schematic
   * - Chain gain change at 100 MHz and fixed vctl for 100 mV of vdd, worst over 0 to 14 dB of gain
     - at most 1
     - 0.925 (tt)
     - 0.925
     - 0.3421 (ss_cold)
     - dB
     - extracted and schematic
   * - Output common-mode loop: undershoot after a 2 uA step into the replica node, share of the step, at maximum gain and vctl 0.32 V
     - at most 10
     - 5.861 (ff_cold)
     - 2.383
     - 0.6286 (ss_cold)
     - percent
     - extracted and schematic
   * - Input-referred offset at the trimmed code, the larger of maximum gain and the 100 mVpp point
     - at most 3
     - 2.093 (ss_hot sample 10)
     - 0.8665
     - 0.103 (tt sample 7)
     - mV
     - extracted and schematic
   * - Share of a source offset trimmed away by calibration, plus and minus 3 mV at the source
     - at most 10
     - 7.886 (ss_hot)
     - 3.659
     - 2.297 (ff_cold)
     - percent
     - extracted and schematic
   * - Model's regulated level against the transistors at 20, 45 and 100 mVpp, 200 MHz, worst
     - at most 0.5
     - 0.2295 (ss_hot)
     - 0.1102
     - 0.1102 (tt)
     - dB
     - model against extracted and schematic
   * - Regulated level at vset 0.25 V after the detector trim, within 1 dB of 100 mVpp, detector and loop blocks
     - 89.13 to 112.2
     - 94.28 (ff_cold sample 1)
     - 99.04
     - 100.6 (ss_hot sample 11)
     - mVpp
     - schematic
   * - Detector offset after trim, signal against replica, sigma as a share of the balance at vset 0.15 V
     - at most 6.67
     - 5.115 (ff_cold, sigma of 12 samples)
     - 3.123
     - 2.441 (ss_cold, sigma of 12 samples)
     - percent
     - schematic
   * - Vsd over Vdsat of the squarers' lower pairs, signal and replica, least over vset 0.15 to 0.3 V
     - at least 50
     - 59.16 (ss_hot)
     - 77.5
     - 95.61 (ff_cold)
     - mV
     - schematic
   * - Vsd over Vdsat of the error ota's tails, least over vset 0.15 to 0.3 V
     - at least 50
     - 304.5 (ss_hot)
     - 438.2
     - 575 (ff_cold)
     - mV
     - schematic
   * - Whole circuit: regulated level at vset 0.25 V within 1 dB of 100 mVpp
     - 89.13 to 112.2
     - 93.64 (tt)
     - 93.64
     - 97.67 (ff_cold)
     - mVpp
     - extracted and schematic
   * - Level at vset 0.30 V against 0.15 V, departure from proportional
     - -0.5 to 0.5
     - 0.2639 (ss_cold)
     - 0.2024
     - 0.1994 (ff_cold)
     - dB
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
     - 10 (ff_cold)
     - 10.06
     - 10.65 (ss_cold)
     - dB
     - extracted
   * - Worst differential nonlinearity over the 64 codes at range 01, with mismatch
     - at most 0.5
     - 0.05808 (ss_cold sample 2)
     - 0.03019
     - 0.01053 (ss_hot sample 4)
     - LSB
     - extracted

The crossed corners are a configuration of their own,
signoff/belvar_crossed.toml, with ss transistors and bcs passives and ff
transistors and wcs passives each at -20 and 85 C, sf at -20 C and fs at
85 C, all at 1.08 V, and ff transistors with bcs passives at 85 C at both
1.08 V (ff_hot_low) and 1.32 V (ff_hot_high), with no mismatch samples. The
whole circuit's spread runs at those last two, where the loop's balance is
smallest. Its verdict in the same run is SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Typical (tt)
     - Best
     - Unit
     - Netlist
   * - Maximum gain at 100 MHz, extracted stage and dac
     - at least 18.3
     - 19.34 (ss_hot_fastrc)
     - -
     - 20.36 (ff_hot_slowrc)
     - dB
     - extracted and schematic
   * - Bandwidth from the passband at maximum gain, extracted stage and dac
     - at least 520
     - 533.3 (ff_hot_slowrc)
     - -
     - 857.5 (ss_cold_fastrc)
     - MHz
     - extracted and schematic
   * - Regulated level at vset 0.25 V after the detector trim, detector and loop blocks
     - 89.13 to 112.2
     - 98.47 (ff_cold_slowrc)
     - -
     - 100.1 (ss_hot_fastrc)
     - mVpp
     - schematic
   * - Whole circuit after calibration: output spread, 20 to 100 mVpp at 200 MHz
     - at most 1
     - 0.0504 (ff_hot_low)
     - -
     - 0.0309 (ff_hot_high)
     - dB
     - extracted and schematic

At ff transistors with bcs passives and 85 C the whole circuit regulates at
94.1 mVpp at 1.08 V and 92.0 mVpp at 1.32 V, and settles after the 20 to
100 mVpp step within 0.28 and 0.21 us (system bench, same run).

``make crossed-belvar`` runs every block bench and the whole circuit, with
no mismatch, at those eight and at ss transistors with wcs passives, -20 C,
1.32 V and tt at 85 C, 1.08 V (runs/crossed_belvar.md, extracted stage and
dac, other cells schematic). Gain, bandwidth, phase margin (80.4 degrees or
more), settling (0.39 us or less), supply rejection and offset hold at all
ten. The whole circuit's spread is 0.12 dB or less, except 0.97 dB at ss
transistors with bcs passives, 85 C, where the 100 mVpp level needs vctl
near 0.5 V and the loop has not quite settled when it is read. The output
common mode reaches 0.44 V at ff_hot_high, over the project's 0.40 V; the
error OTA's input pairs keep only 44.8 mV over Vdsat at sf_cold; and the
level at vset 0.30 V against 0.15 V departs up to 0.66 dB from proportional
with ff transistors hot. These rows are judged at the four corners only, and
the misses stand in signoff/pending.

Level on every part
-------------------

The level bench (benches/level.sp) runs the signal squarer, the replica,
det_load and the error OTA with bias_gen, on 12 fixed-seed mismatch samples
at each corner: the detector search as calibration runs it, then the tone
level at 200 MHz at which the OTA balances. Its rows in the table above are
the regulated level after the detector trim and the detector offset after
trim. A search that ends at code 000000 or 111111, a balance outside the
three tone levels, or an operating point that ngspice reached only by its
transient fallback fails the sample instead of giving a figure. ``make level-samples`` runs the whole
circuit, calibration and loop, with the same 12 seeds at tt and ss_cold, and
the level bench beside it (runs/level_system.md, extracted stage and dac,
other cells schematic). That record was made at revision 19af60b, before the
signal-path margin work changed the stages, gain_ctrl and bias_gen, and was
not rerun since; the level bench's rows above are of the current design. The
kit draws each device's mismatch in netlist order, so one seed is a
different part in each bench, and the two compare as distributions:

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench
     - Nominal
     - Least of 12
     - Greatest of 12
     - Sigma
     - Furthest from 100 mVpp
   * - tt
     - whole circuit
     - 96.98 mVpp
     - 92.53 mVpp
     - 103.79 mVpp
     - 3.06 mVpp
     - -0.67 dB
   * - tt
     - level bench
     - 98.78 mVpp
     - 94.20 mVpp
     - 102.58 mVpp
     - 2.83 mVpp
     - -0.52 dB
   * - ss_cold
     - whole circuit
     - 96.77 mVpp
     - 91.03 mVpp
     - 102.68 mVpp
     - 3.54 mVpp
     - -0.82 dB
   * - ss_cold
     - level bench
     - 97.66 mVpp
     - 94.98 mVpp
     - 107.17 mVpp
     - 3.98 mVpp
     - +0.60 dB

The whole circuit's nominal level lies 0.08 to 0.16 dB under the level
bench's, and its samples' mean 0.15 to 0.25 dB under; the cause of that
offset was not isolated. The spreads agree within what 12 parts can tell
apart, and all 48 levels lie within 1 dB of 100 mVpp. In the CI run of b81d858 the whole
circuit's nominal level lies 0.2 to 0.5 dB under the level bench's (93.6
against 98.3 mVpp at tt), because its detector search ends one or two steps
higher than the level bench's (Design failures, Level accuracy).

Figures
-------

.. figure:: frequency_response.png

   Signal path at maximum gain, loaded by the detector and 50 fF a side, with
   the input common mode 30 mV below vcm, at the four corners. ac bench of the
   CI run of revision b81d858, extracted and schematic.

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
   quiet until done at 2.29 us, then 200 MHz at 20, 100 and 45 mVpp. The
   upper trace is outp - outn and the lower one vctl. system bench of the CI
   run of revision b81d858, extracted and schematic.

.. figure:: offset_trim.png

   Input-referred offset magnitude before and after calibration over the 12
   mismatch samples at each corner. trim bench of the CI run of revision
   b81d858, extracted and schematic.

.. figure:: level_trim.png

   Regulated level at vset 0.25 V after the detector trim over the 12
   mismatch samples at each corner, with the window of 1 dB about 100 mVpp.
   level bench of the CI run of revision b81d858, schematic.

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
  sets x = xa + xb s^al and k = koff + (kon - koff) s^al, and the gain is
  k x/(1 + x). xa is the floor that the trim DAC's current leaves in stage 1.
- Stage response: (1 + s/wz)/((1 + s/(wz (1 + x)))(1 + s/wo)), the zero of
  Rs Cs with its pole moved up by 1 + x, then the output pole. Stage 2 adds
  what it still passes with its tail off, ft2 times the derivative of its
  input, and its output resistance, from ron2 at maximum gain to roff2,
  divides its output with the detector's input resistance rdet.
- Limiting: each stage passes a (1 + x) vov tanh(vin/((1 + x) vov)), since
  the pair steers its whole tail at an input of (1 + x) vov.
- Signal detector: a high-pass at fhp, a pole fsq at the lower pair's drains,
  then kd vd^2 steer(v1/vd) steer(v2/vd) of the two, where
  steer(y) = c sqrt(1 - c^2/4) with c = y clipped to plus or minus sqrt(2),
  then poles fd1 and fd2.
- Replica: kr vr^2 steer(u/vr)^2 with u = ratio vset.
- Error OTA: imax tanh(gm (vdet - replica)/imax) into cloop at vctl, with a
  soft clamp at the rails of its output swing. The detector trim is taken as
  perfect, so neither side has an offset.

The model bench (benches/model.tcl) takes every parameter from block runs at
the corner that signoff sets. The stage runs are assembled from the leaf
cells, with the DAC at code 100000 and the real loads. DC sweeps of vctl from
0 to 0.70 V in 0.02 V steps at plus and minus 1 mV in give each stage's x from
the swing of its source nodes, its k from the output over the source swing,
and its output resistance; the share law's v0, vs and al are fitted to those
swings. Its response at maximum gain, its feedthrough and its DC transfer
come from further stage runs. The detector's square law comes from a 50 MHz
tone from 0 to 200 mVpp, its poles, input corner and input resistance from its
ac response, and the replica's law from a DC sweep of vset. The OTA runs give
its transconductance, its saturated current and the loop capacitor, and a run
of the signal path gives the control pole.

The bench then compares the model's chain gain at 100 MHz with belvar's own
signal path at vctl points that no fit used (0.015 V plus multiples of
0.03 V, from maximum gain to the first point at or below -20 dB) and prints
the worst difference as gain_err_db. It also runs the model's loop with 20,
45 and 100 mVpp at 200 MHz and compares its regulated level with the
transistors' level found as the level bench finds it (the detector search,
then the tone level at which the error OTA balances), and prints the worst
difference as level_err_db. No parameter comes from a run at 200 MHz. The
values below come from ``make model-sweep`` (runs/model_sweep.md), from block
runs with vga_stage and trim_dac extracted and the other cells schematic.

The replica's input is 0.1289 vset at every corner. The capacitance at vctl
is the one that the OTA's gm and the magnitude of its gain at 100 kHz imply.
The model's OTA has no output conductance, but the OTA's own, about 0.4 uS,
is small beside the capacitor's 3 uS at 100 kHz, so that figure reads the
5 pF loop capacitor with its wiring, 4.9 to 5.8 pF. The model leaves out the
3 kohm in series with the capacitor, whose zero near 10 MHz matters to the
phase margin, which the loop bench judges, and not to the regulated level.
The full cards and the bench's printed figures are in runs/model_sweep.md.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage 1 x, k at maximum gain
     - Stage 2 x, k at maximum gain
     - Detector, V/V^2 at 50 MHz
     - Replica, V/V^2
     - OTA gm, uS
     - OTA current at most, uA
     - Capacitance at vctl, pF
     - Control pole, MHz
     - gain_err_db
     - level_err_db
   * - tt
     - 0.233, 17.16
     - 0.232, 17.21
     - 23.78
     - 25.87
     - 73.1
     - 3.83
     - 5.33
     - 64.6
     - 0.133
     - 0.110
   * - ss_hot
     - 0.234, 17.32
     - 0.234, 17.36
     - 23.61
     - 25.56
     - 50.7
     - 2.83
     - 5.80
     - 54.1
     - 0.177
     - 0.230
   * - ss_cold
     - 0.235, 17.33
     - 0.235, 17.38
     - 28.90
     - 31.26
     - 68.6
     - 2.90
     - 5.83
     - 51.1
     - 0.175
     - 0.207
   * - ff_cold
     - 0.228, 17.11
     - 0.227, 17.15
     - 22.87
     - 25.05
     - 103.2
     - 5.25
     - 4.86
     - 79.8
     - 0.176
     - 0.221

Open items
----------

These items of signoff/pending are not met or not covered by a row. Each is
printed in every CI run.

- At ff transistors, 85 C, with either passives and at either supply end,
  the squarers' quads, signal and replica alike, sit 45 to 50 mV under their
  Vdsat (level bench, quad_margin_mv, signoff/belvar_crossed.toml). Both
  squarers sit at one output common mode, so the level holds (98.7 to
  99.4 mVpp there), but the level at vset 0.30 V against 0.15 V departs 0.60
  to 0.66 dB from proportional at those corners (loop bench), where the
  project's 0.5 dB row is judged at the four corners only.
- At the crossings of ``make crossed-belvar`` the output common mode reaches
  0.44 V (ff_hot_high) against the project's 0.40 V, and the error OTA's
  input pairs keep 44.8 mV over Vdsat (sf_cold) against its 50 mV; both rows
  are judged at the four corners only.
- On the whole circuit at tt the level at vset 0.30 V against 0.15 V departs
  more than 0.5 dB from proportional, because the detector search ends two
  steps above the level bench's; the vset_law row reads the loop bench with
  the level bench's code.
- In gain_ctrl the tail diode's series pair replica has its Vsd under Vdsat
  over the regulated gains at the top of the supply (-112 mV at tt, supply
  bench ctl_margin_mv). A follower that lifts the diode by one Vsg cleared it
  at tt and ff_cold but left the tail mirror without headroom at ss_cold, so
  it was not kept.
- signoff runs no antenna rules for kind analog; ``make antenna`` runs the
  kit's deck on both drawn cells in CI instead.
- belvar_iq, the quadrature receiver of the plan, is not built.

CI runs the four corners above; the specification's limits hold over the
whole supply and temperature range. The crossed corners
(ss transistors with bcs passives and ff with wcs, each at -20 and 85 C, sf
cold and fs hot, all at 1.08 V, and ff with bcs at 85 C at 1.08 and 1.32 V)
are a configuration of the project's own, signoff/belvar_crossed.toml, whose
gain, bandwidth and level rows CI runs at all eight and whose spread row it
runs at the last two; the whole circuit at every crossing is the recorded
``make crossed-belvar``. At ff transistors with bcs passives and 85 C, the
whole circuit's output spread is 0.05 dB at 1.08 V and 0.03 dB at 1.32 V
(CI run of b81d858), inside the specification's 1 dB. Only vga_stage and trim_dac are drawn; every
other cell is a schematic with estimated wire loads. The benches simulate the
extraction with capacitance only; the stage's wiring resistance is measured
by ``make stage-rc`` (0.13 dB and 5 percent of bandwidth a stage at tt). The noise row comes from .noise of the signal path at
maximum gain; the detector search's decisions see no device noise, because
ngspice's devices are silent in transient. The kT/C of the detector's
loads alone puts about 0.2 mV rms on its output, a tenth of a trim step; the
search's decisions were not simulated with it.
sar_cal is routed and timed by the flow bench on its own, and the flow's GDS
has not been checked against the kit's DRC deck.
