# Sense enabled while word line B was still open

## Failure

The first whole-macro run at tt (schematic, trim code 2) wrote 0xffff for every XOR and read 0 from every row: neither latch ever set. A column deck with the delay line and three word-line drivers showed why. The delay line raised sense enable as pb fell, but the word line at the cells falls one word-line driver delay later, about 245 ps at tt. Sensing therefore began while cell B was still discharging its bitline, and the line that both cells discharge stood at 0.72 V instead of near ground.

## Fix

Sense enable, the precharge control and the write drivers' enable now pass through replicas of the word-line driver in the rows, so that they move when the word lines move at the cells. The delay line's own outputs are renamed se_early and pre_early. With the replicas the discharged line stands at 0.14 V as sense begins (tt, column deck).

## Related faults found on the way

Each skewed inverter dumps the charge of its output and of its inner node onto the opposite bitline, which lifted that line from 0.21 V to 0.44 V during sensing at tt. Smaller sense devices (0.6 um, keeper 0.4 um) halved that charge. The reset PMOS of each output also conducted into the opposite bitline for the first 100 ps of sensing, because it was switched by the late copy of sense enable only. It is now two PMOS in series, one on sense enable itself, so it turns off as sensing starts and turns on only after the latch has closed.

The latch input cannot trip above VDD - abs(Vtp) however it is skewed, because it is a CMOS stage, and at ss_cold and sf_cold the sense output settles at 0.43 to 0.62 V, near or below that trip. The sense window was lengthened from 0.26 to 0.31 ns at tt (0.38 ns at ss_cold) by a narrower current leg in the delay line. The column deck then latched AND, NOR and neither correctly at tt, ff_hot and fs_hot, and still failed at ss_cold and sf_cold. The cold corners stay open in signoff/pending. A sense output that does not ride on the opposite bitline is the next step.

In the whole macro at tt the margin proved too thin. With the replicas and the longer window (signoff sim at tt, schematic), every write and read was right and so was every XOR that followed a write or a read, but each XOR that directly followed another XOR missed AND or NOR bits (8 bits in the back-to-back pair, 4 in the in-place XOR) and wrote them into its destination. What the previous XOR leaves behind (its write-back, the latch state or the precharge after it) has not been traced yet. In the column deck at tt the AND latch output stood at only 0.68 V as sense enable fell. A wider latch input (2 um) slowed the sense output more than it sped the latch, and a wider sense stack (1 um) dumped more charge onto the opposite bitline, so neither was kept. function_typical is listed open in signoff/pending.
