# Gain against supply at a fixed vctl

The row gain_supply asks that the chain gain at 100 MHz, with vctl held, move 1 dB or less when vdd rises by 100 mV (supply bench, tt from 1.15 to 1.25 V and ss_cold from 1.08 to 1.18 V, worst over the vctl points where the gain lies between 0 and 14 dB). The steering pair turns about 150 to 230 dB/V, so its reference vref may move only about 2 mV, and the load current about 1 percent.

Attempts 1 to 4 ran a development deck of the same circuit as the supply bench at six vctl points (0.24 to 0.39 V in 30 mV steps) with the stage from its schematic; the figure given is the change at the points whose gain lies between 0 and 14 dB. Attempts 5 and 6 are the supply bench itself.

| Attempt | Change | tt | ss_cold | What moved |
|---|---|---|---|---|
| Before | vref a tap of vcm, load current from ictl through mirrors | 3.1 to 5.8 dB | not run | vcm 38 mV and the current 9 percent for 100 mV |
| 1 | Common-mode loop on vcmref = 0.3 Vgs + ictl into rsil, vref = 0.7 vcmref (revision 594ff67) | 1.5 to 3.2 dB; 3.44 dB in the supply bench | 1.9 to 3.3 dB; 3.63 dB in the supply bench | ictl +2.7 percent, and the NMOS mirror into the reference another 2.5 percent, whose drain follows vdd |
| 2 | As 1, with the reference mirrors at L = 6 um and the bias core's pair at L = 0.6 um | 1.5 to 2.4 dB | 2.0 to 3.6 dB | at ss_cold the core's NMOS cascodes leave saturation, so its current still moves 3.2 percent |
| 3 | As 1, with vref from a divider of an NMOS gate-source voltage | 1.0 to 1.7 dB | 1.5 to 2.6 dB | the diode's current still follows the mirror |
| 4 | Core PMOS pair cascoded, ictl from two core units under the cascode, ictl straight into the reference divider | 0.79 dB | 0.21 dB | met, but the short ictl units put 6 percent of mismatch on the output common mode (psrr bench, ss_cold sample 4: -20 dB) |
| 5 | As 4, with ictl a long mirror of pm again | 0.92 dB | 0.34 dB | met; ictl moves 0.6 percent and vref 1.3 mV for 100 mV |

Attempt 5 is the design. Its figures come from `signoff sim signoff/belvar.toml supply --corner tt,ss_cold` with the extracted stage and dac and the other cells from their schematics.
