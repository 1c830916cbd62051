Offset at the 100 mVpp point: attempts
======================================

Row offset_agc_point asks for at most 3 mV input-referred offset at the trimmed
code, the larger of the figures at maximum gain and at the 100 mVpp point, over
12 fixed-seed samples at each of tt, ss_hot, ss_cold and ff_cold. The offset
figures below come from
``signoff sim signoff/belvar.toml offset -j 3 --out build/signoff/offset_helper``
and the signal path figures from
``signoff sim signoff/belvar.toml ac --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/signoff/offset_helper_ac``.
In both, vga_stage and trim_dac are extracted (``make netlists layout pex``) and
the other cells are schematic. The rms is taken over the 12 samples of a corner.

Cause
-----

The trim is found once, at maximum gain, and acts at the input as I Rs/2
whatever the gain. Any mismatch whose input-referred effect changes as the loop
lowers the gain is left over at the 100 mVpp point, where the tails carry about
15 percent of their current and the bleeds most of the load current. The
offset bench without mismatch (``--samples 0``), run on copies of the extracted
netlist of the previous layout with one side shifted in both stages, gives:

=============================== ========= =========
Shift                           tt        ff_cold
=============================== ========= =========
None                            0.12 mV   0.13 mV
Bleed current +1 percent        4.35 mV   4.89 mV
Load resistor +0.5 percent      0.97 mV   1.08 mV
Input pair 1 nm longer          0.50 mV   0.42 mV
Main tail 1 nm longer           0.34 mV   0.57 mV
=============================== ========= =========

The kit's mismatch model scales delvto and factuo with the device area but
draws the length and width deltas (2 nm and 4 nm sigma) once per instance, and
scripts/pex.tcl keeps each drawn device as one instance. A side drawn as two
devices therefore carries 1.4 nm of length mismatch, 1.1 percent of 0.13 um.
The bleeds, at l = 2 um and gm/id of 3.2 to 4.9 per volt at the 100 mVpp point,
get about 0.07 percent of current mismatch a side from their length and about
0.05 percent from delvto, so their length draws count there too.

Attempts
--------

Before the attempts
  Pair and tails 2 x 2 cross-coupled with two devices a side (pair 10 fingers,
  main tail 18 fingers a device), bleeds two 8-finger devices a side. Worst
  3.561 mV at ff_cold sample 12, extracted.

1. Pair and main tail drawn as more devices
   Each pair quadrant is five two-finger devices of 14 um (ten a side), each
   main tail quadrant three six-finger devices of 7 um (six a side), with their
   gate bars joined in Metal1 and Metal2 and one stub a quadrant. The aux tail
   devices, the dummies and the schematic are unchanged. Worst 2.184 mV at
   ff_cold sample 11, extracted. Bandwidth at ss_hot fell from 501.5 to
   499.5 MHz, because the input tracks ran across the wider pair (inp rose from
   13.8 to 16.6 fF of wiring), so the stretch row missed by 0.5 MHz.

2. Bleeds drawn as more devices, input tracks shortened
   Each bleed quadrant is four two-finger devices (eight a side) at the same
   finger size, with a vdd tap on the axis to hold LU.a, since the quadrants
   are now 21 um wide. The inp and inn tracks run only between their stubs,
   which brings the input wiring back to 14.0 fF. Worst 1.563 mV at ff_cold
   sample 6, extracted. Output wiring stays at 48.2 fF a side (47.4 fF before
   the attempts), and bandwidth at ss_hot is 501.3 MHz.

3. Bleeds and the gain_ctrl bleed diode Mdb lengthened from 2 to 4 um at the
   same width (checked at the operating point only, not drawn)
   The longer bleed needs 0.13 to 0.21 V more gate drive, so at the 100 mVpp
   point vbleed fell from 0.287 to 0.156 V at ss_cold and from 0.427 to 0.216 V
   at ff_cold. The NMOS sink under Mdb (Mnb2) leaves saturation, with 0.154 V
   across it against a vdsat of 0.197 V at ss_cold, and its current falls
   17 percent short of its diode's. The bleeds no longer carry the load
   current, and the output common mode fell by 19 mV at ss_cold and 38 mV at
   ff_cold. The vcm replica bleed Mrb (1/14 of a bleed at 2 um)
   then carries twice its share, and vcm rose from 0.232 to 0.385 V at ss_cold
   and from 0.378 to 0.623 V at ff_cold. With Mrb also at 4 um vcm stays within
   35 mV, but the output common mode still falls. Maximum gain was not affected,
   since the bleeds carry 3 to 7 percent of the load current there in every
   variant.
   These figures are from ngspice on the offset bench's deck for sample 1 with
   mismatch off, the attempt 2 extraction with its bleed lengths edited, the
   bench's own search for the 100 mVpp point and an operating point there.
   Not drawn: attempt 2 already meets the row without it.

Results
-------

Offset at the trimmed code, extracted, 12 samples a corner:

=========== ============ ============ ============ ============
Layout      tt           ss_hot       ss_cold      ff_cold
=========== ============ ============ ============ ============
Before      1.983 / 1.22 1.971 / 1.20 1.979 / 1.19 3.561 / 1.63
Attempt 1   1.989 / 0.82 1.656 / 0.64 1.576 / 0.63 2.184 / 1.00
Attempt 2   1.293 / 0.53 1.308 / 0.63 1.222 / 0.63 1.563 / 0.66
=========== ============ ============ ============ ============

Each entry is the worst sample and the rms, in mV.

Signal path at maximum gain, extracted:

=========== ================= ================= ================= =================
Layout      tt                ss_hot            ss_cold           ff_cold
=========== ================= ================= ================= =================
Before      20.278 dB, 657.8  19.600 dB, 501.5  18.794 dB, 663.6  20.618 dB, 841.9
Attempt 1   20.277 dB, 655.0  19.598 dB, 499.5  18.793 dB, 660.8  20.617 dB, 838.3
Attempt 2   20.278 dB, 657.6  19.601 dB, 501.3  18.794 dB, 663.4  20.618 dB, 841.8
=========== ================= ================= ================= =================

Bandwidths are in MHz. The stage gain from ``signoff run signoff/vga_stage.toml``
is 10.014 dB at ss_hot before and after attempt 2 (10.011 dB after attempt 1),
and the cell stays at 11378 um2, because the Cs columns and Rs set its outline.
The wider quadrants raised the cell's wiring from 730.5 to 744.0 fF, most of it
on the source nodes and vdd.
