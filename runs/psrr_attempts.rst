Supply rejection attempts
=========================

Row psrr asks for at most -30 dB from vdd to the differential output, DC to
50 MHz, at maximum gain, with mismatch, each sample at its own trimmed code.
Every figure below is schematic, from ``signoff sim signoff/belvar.toml psrr``
with 12 fixed-seed samples, and the worst sample is named.

Cause
-----

The failing samples are the ones with a large offset, whose trim code lies far
from mid scale (code 11 or 12 in ss_cold sample 12). The trim dac then sends a
large differential current into the stage 1 source nodes, and any supply
dependence of that current reaches the output. In ss_cold sample 12 the dac
reference rose 0.67 percent for 10 mV of vdd. With the dac replaced by two
constant currents at the same trimmed values the same sample gave -33.2 dB
(peak at 44 MHz), so the remaining fault lies in the dac current.

Attempts
--------

Before the attempts
  ss_cold -25.8 dB (sample 12), 2 of 48 samples over the four corners outside.

1. Dac units lengthened from 1 um to 3 um, width scaled to keep weak inversion
  ss_cold -26.9 dB (sample 12), 1 of 12 outside. The unit current was not the
  main path.

2. Range reference chain of the dac (its PMOS chunks and NMOS mirror)
   lengthened from 1 um to 4 um
  ss_cold -27.8 dB (sample 12), 1 of 12 outside.

3. Dac reference taken from a replica of the stage load current in gain_ctrl
   instead of bias_gen, so that it follows the pair current over supply
  ss_cold -24.2 dB (sample 10, 5 of 12 outside), tt -27.3 dB (sample 5).
  Worse: the trim must cancel a fixed threshold offset, so its current must
  not follow the pair. Reverted to the bias_gen reference of attempt 2.

A sweep of the dac's supply sensitivity on ss_cold sample 12 with ideal
currents gave -37.9, -35.3, -33.2 and -32.3 dB for -0.4, -0.2, 0 and +0.1 per
volt. The dac reference follows bias_gen, whose core moves about 24 percent
per volt through drain-induced barrier lowering in its 0.15 um devices, so a
reference for the dac that does not follow vdd is the next step. The row stays
unmet and listed.

Result with the drawn cells
---------------------------

With vga_stage and trim_dac drawn and extracted, the row is met: -36.0 dB worst
(ss_cold sample 10) in the CI run of the drawn-core revision (``make test``,
extracted stage and dac, other cells schematic). The stage is drawn as many
small devices a side, and since the kit draws its length mismatch once a
device, the offsets before trim are smaller (2.66 mV worst over 48 samples
against 4.93 mV before), so no sample is trimmed as far from mid scale. The
dac's reference still follows vdd, and its bit tracks couple to vdd (about
-50 dB at 50 MHz at mid code), so a part with a larger offset than these
samples would come closer to the limit.
