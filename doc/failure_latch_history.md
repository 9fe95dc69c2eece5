# Latches that kept the previous result

## Failure

In the whole macro at tt (schematic) every XOR that directly followed another XOR missed exactly the bits whose AND or NOR latch had to rise. The latches were transparent while sense enable was high and held through keepers after it, so a result could only change if the sense output overturned the latch within the sense window. The sense output fell only to the opposite bitline's level, and the AND latch of columns 0, 8 and 13 had reached 0.27 V when sense enable fell, after which its keeper pulled it back to 0. XORs after a write or a read passed only because nothing had to turn over.

## Fix

Each latch is now a set latch. The delay line makes a clear pulse from the compute edge to the end of the precharge window (clr, through a replica of the word-line driver like sense enable), which resets both latches in the precharge window of every read and XOR. During sense only the firing side of the sense pair can pull a latch's inner node low through a 0.6 um NMOS, against a 0.15/0.3 um pull-up, so no result depends on the cycle before. The latches then hold through the write-back and until the next compute's clear.

The history bench XORs row 0 with row 1 into row 0 four times in two columns, so that the AND latch and the stored bit alternate in every cycle, both ways round. It gave 0 wrong bits at tt, ss_cold, ff_hot, sf_cold and fs_hot (`signoff sim signoff/novrix.toml history`, schematic, trim code 3).

## Bench fault found on the way

The first history run at fs_hot wrote its first result wrongly in one column. The column decks tied the write-back enable high, so the write driver stored the latches' power-up state into row D during the low phase before the first rising edge, and the history deck's row D is an operand. The column decks now raise the write-back enable after the first edge, as the sequencer does after reset.
