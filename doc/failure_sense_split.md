# Sense pair at a 0.6 VDD split, cold corners

## Failure

The sense bench splits the bitlines by 0.6 VDD (one line at VDD, the other at 0.4 VDD) and expects the AND or NOR latch to set. At ss_cold and sf_cold neither latch set. The skewed inverter's NMOS and its enable device return their source to the opposite bitline, so at 0.4 VDD on that line the enable device sees a gate-source voltage of about 0.55 V with its source raised above the substrate, and at -40 C it stays off (enable node measured at 0.99 V of 1.08 V, schematic, ss_cold).

A second fault showed at every corner: the sense output can only fall to the level of the opposite bitline, 0.4 VDD here, and the latch input, a plain clocked inverter, tripped near half the supply, so a low sense output was read as high at tt too.

## First attempt

The latch input was skewed to trip near 0.65 VDD (PMOS 1/0.13 um against NMOS 0.15/0.13 um), which cleared the fault at tt, ff_hot and fs_hot. The NMOS and enable device were widened from 0.3 and 0.5 um to 1 um, and a trial at 2 um moved the ss_cold output only from 0.98 V to 0.80 V, still above the latch trip. A CMOS stage cannot trip above VDD - abs(Vtp), so no skew could serve at the cold corners.

## Fix

Each sense device is now a PMOS whose gate is the opposite bitline and whose source is its own bitline, through a PMOS enable. Its output is cleared to ground until sense. It conducts only when its own line stands a threshold above the other, which in a compute happens only with its own line near VDD and the other discharged twice. The firing device then has its source at VDD, where its well on vdd gives it no body effect, while in the hold case its source sits at 0.65 VDD and the well raises its threshold. The output swings from ground towards VDD and drives the set transistor of the latch (see "Latches that kept the previous result").

Two timing details made the cold corners work. The enables and the output clears are driven by separate inverters from sense enable, sized so that the clear lets go before the enables open and returns only after they have closed (a long 0.15/0.5 um pull-up), because a three-inverter chain had spent half of the window at sf_cold. At ss_cold the sense device with the other line at 0.4 VDD has little overdrive and took about 200 ps to lift its output to 0.4 V, so it is 1 um wide, and the latch's set NMOS is 0.6 um against a 0.15/0.3 um pull-up.

The sense bench (signoff sim, schematic) then latched AND, NOR and neither correctly at tt, ss_cold, ff_hot, sf_cold and fs_hot, and over 30 mismatch samples at ss_cold and at ff_hot. The thinnest case is the 0.3 VDD hold at ff_hot, where the sense output rises to 0.60 to 0.67 V over the samples and the latch still holds. In a compute the two lines differ by at most about 240 mV when both cells differ, so the hold case there is milder than the bench's.
