# Sense outputs on the drawn column

## Failure

The first runs on the extracted column (Magic's capacitance extraction of layout/novrix_column.tcl, in the history bench with its own trim search) gave 0 wrong bits at tt and 12 at ss_cold: the AND latch never set in any cycle. In a copy of the ss_cold deck that saved the sense nodes, the discharged bitline stood at 0.08 V and the other at 0.87 to 1.04 V through sense, a split of more than 0.6 VDD, but the firing side's output (sa) rose to only 0.56 V by the end of the 0.4 ns window, and the latch was still unset when the sense pair's clear pulled sa back to ground.

## Cause

The plan keeps each sense output near 1 fF, because the bitline charges it through two PMOS in series within the sense window. In the drawn column each output ran down to the latch on metal2 between its bitline and se, at the minimum spacing on both sides for 5.8 um, and the extraction gave it 4.0 fF of wire: 1.7 fF to the bitline and 1.1 fF to se. Copies of the ss_cold deck with one change each in the extracted netlist:

| Change to the extracted column | Wrong bits at ss_cold |
|---|---|
| none | 12 |
| sa-se and sb-se coupling removed | 0 |
| sa-bl and sb-blb coupling removed | 12 |
| both removed | 0 |
| latch set device 1.2 um wide instead of 0.6 um (AND side) | 12 |

The coupling to se, which falls at the end of the window, mattered; the coupling to the bitline did not.

## First fix, and what it left

The outputs now leave the sense pair through a via stack and run down on metal3, between the two metal4 supply straps and beside, not between, the metal2 lines. The extraction gives 2.56 fF on sa (0.64 fF to the bitline, 0.22 fF to se). With the lighter bitline the trim search at ss_cold now chose code 6 instead of 7, and the history bench gave 21 wrong bits: sa reached 0.75 V, the latch's set node fell from 1.07 to 0.49 V, and the clear came back before it crossed over. Widening the latch's set device to 0.9 or 1.2 um changed nothing, because sa itself rose more slowly under the larger gate.

## Fix

The clear inverter's PMOS in the sense pair is 1 um long instead of 0.5 um, so the clear comes back later after se falls and the latch has the time to set from a 0.7 V output. In copies of the deck, 0.8 um and 1 um both gave 0 wrong bits at ss_cold; 1 um was taken for margin. The sense bench still passes at ff_hot over 30 samples (hold margin 118 to 161 mV), and the history bench gives 0 wrong bits at all five corners on the extracted column.

## The whole macro at ss_cold

With both changes the macro bench on the extracted column still gave 60 wrong bits at ss_cold (32 in XOR results), with 0 at the other four corners. Its trim search had chosen code 6, which left the bitline 43 mV above half the supply in the trim column and 86 mV above it in the macro. Every wrong bit was a pair of equal operands whose latch did not set. A copy of the deck that saved all 16 columns through the first XOR showed the line that both cells discharge at 0.22 to 0.25 V when sense began, the AND outputs at 0.61 to 0.70 V and the NOR outputs at 0.73 to 0.78 V, and each latch's set node stopped at 0.6 to 0.8 V, where the set device and the latch's keeper balance. Copies with one change each, judged on the first XOR's 16 bits:

| Change | Wrong bits of the first XOR at ss_cold |
|---|---|
| none (code 6) | 8 |
| sense clear PMOS 2 um long | columns 0 and 2, the only two saved in that copy, still unset |
| latch keepers 0.6 um long instead of 0.3 um | 4 (all on the AND side) |
| latch keepers 1 um long | 4 |
| keepers 0.6 um and set devices 1 um wide | 4 |
| keepers 0.6 um and clear 2 um | 4 |
| code 7 | 0 |

At code 7 the twice-discharged line fell to 0.10 V and the outputs reached 0.94 V. The whole macro deck at code 7 gave 0 wrong bits at ss_cold (bitline 14 mV below half at word line B) and at ff_hot (67 mV below).

## Fix to the trim

The trim search now leaves in place the nearest code at or below half the supply, rather than the nearest code of either sign; where no code reaches half it keeps the nearest. The specification's bound is the same on both sides (120 mV), and a pulse that leaves the bitline just below half discharges the line that both cells pull by more, which the sense pair at ss_cold needs on the drawn column. The cost is a deeper pseudo-write of cell B, which the disturbance rows judge. The latch keepers were not changed: longer keepers helped only the NOR side, and the latch's drawn rows have no room for them without being redrawn.

## Bitline capacitance

Magic's extraction gives each bitline 24.2 and 24.8 fF of wire, coupling included, against the 8 fF that the schematic estimated. Of that, the array takes 8.1 fF, the precharge 1.3, the sense pair 3.6 and the write driver 3.1 fF in their own extractions; the other 8 fF come from the column's own wiring, where the bitlines pass over the latch on their way to the write driver and jog to the sense pair's pitch and back; that part was not split further. The trim codes moved from 2 to 4 on the schematic to 6 and 7 on the extracted column, with sf_cold at the top code (7). Drawing the write driver above the latch, so that the bitlines end at the sense pair, would take the latch pass off the bitlines; it is not done.
