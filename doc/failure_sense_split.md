# Sense pair at a 0.6 VDD split, cold corners

## Failure

The sense bench splits the bitlines by 0.6 VDD (one line at VDD, the other at 0.4 VDD) and expects the AND or NOR latch to set. At ss_cold and sf_cold neither latch set. The skewed inverter's NMOS and its enable device return their source to the opposite bitline, so at 0.4 VDD on that line the enable device sees a gate-source voltage of about 0.55 V with its source raised above the substrate, and at -40 C it stays off (enable node measured at 0.99 V of 1.08 V, schematic, ss_cold).

A second fault showed at every corner: the sense output can only fall to the level of the opposite bitline, 0.4 VDD here, and the latch input, a plain clocked inverter, tripped near half the supply, so a low sense output was read as high at tt too.

## Fix and what remains

The latch input was skewed to trip near 0.65 VDD (PMOS 1/0.13 um against NMOS 0.15/0.13 um), which cleared the fault at tt, ff_hot and fs_hot. The NMOS and enable device were widened from 0.3 and 0.5 um to 1 um, and a trial at 2 um moved the ss_cold output only from 0.98 V to 0.80 V, still above the latch trip. The 0.6 VDD split therefore stays unmet at ss_cold and sf_cold and is listed in signoff/pending.

In a compute, the line that both cells discharge falls through two pulses, so the split at sense is well above 0.6 VDD (0.82 VDD at tt in the column deck with 0.3 ns pulses). The macro bench at every corner shows whether that suffices. Raising the opposite line's swing, or a sense device whose source does not ride on the bitline, is the next step if it does not.
