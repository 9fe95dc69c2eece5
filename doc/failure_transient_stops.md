# Whole-macro transient stops

## Failure

With the dout capture moved to the rows, the macro bench stopped at sf_cold with 'timestep too small' at 2.847 ns, 0.8 ns after the bench released rst_n, and macro_100 stopped there at 2.417 ns, as it had on the netlist before. ngspice named the inner node of the bench's clock buffer each time. That buffer's input stays at 0 V until 4 ns, and its inner node is the first free node of the deck, which ngspice names whenever Newton's method fails on every node at once, so the name does not point at the cause.

## Cause

A copy of the sf_cold deck that saved every node showed what moved in the last accepted steps. rst_n, driven by the bench's sg13g2_buf_1, rose from 0 to 0.95 V over 0.8 ns, because it fed the reset pins of all 30 sequencer flops (about 0.1 pF) as well as the sleep switch. The five flops whose D input was high (op, two addr_d bits and one addr_b bit) resolved their master latches together on that slow edge, and one inner node of each (between the stacked PMOS of the master's feedback) floated up to 1.30 V against a 1.08 V supply. The step had grown to 0.25 ns over the slow ramp, ngspice accepted one step across the five flips, and every smaller step after it failed.

Three copies of the same deck, each with one change, ran past the stop to 3.2 ns: a sg13g2_buf_8 as the bench's reset driver, method=trap, and reltol=1e-4. The last two change the solver only and were not adopted.

## Fix

The macro buffers rst_n with one sg13g2_buf_4 on vddp before the sequencer, so the pin carries one gate and the flops see a sharp edge whatever the host's driver. The sleep switch still takes rst_n from the pin, because it must act while vddp is off. With this change the macro and macro_100 benches ran through at sf_cold with 0 errors, and macro_100 gives a figure there for the first time.

## XOR after an idle cycle, and the wake

The CI run of the changed netlist (with the 1/0.2 um sense devices) then stopped twice more with 'timestep too small', again naming the clock buffer's inner node or the sleep buffer's:

- macro_schematic at tt, at 105.127 ns, 1.13 ns after the edge of the in-place XOR that follows the idle cycle
- standby at ff_hot, 1.9 ns after sleep fell, while vddp powered up

A copy of the first deck that saved every node showed the last accepted step (97 ps) spanning the snap of the delay line's first stage, whose ramp node fell from 0.41 to 0.13 V while its output rose from 0.68 to 1.07 V, together with the 16 latch clears turning the XOR gates over. That deck had taken 10,680 Newton iterations for 1,240 time points. Copies with one change each gave:

| Change | macro_schematic at tt | standby at ff_hot |
|---|---|---|
| method=trap | ran past the stop with 4,463 iterations for 903 points | |
| reltol=1e-4 | not finished when it was stopped | ran through, 0.778 uA, wake XOR and every cell right |
| a breakpoint every 0.25 ns through the wake | | ran through, same figures |
| a resistive divider ahead of the clock buffer | stopped at the same time, naming the clock buffer | |

The trapezoidal rule was then tried in all four whole-macro benches. The macro bench stopped at sf_cold at 145.24 ns, 1.24 ns after the edge of the XOR that follows a read, and the standby deck stopped in the wake at all five corners, so it was dropped. The whole-macro decks (macro, macro_100, macro_schematic and standby) now run at reltol=1e-4, and the column and block decks keep 1e-3. This doubles the analysis time of a macro deck (891 to 998 s against 419 to 500 s at tt, ff_hot and fs_hot). No single node was found that a circuit change could mend for these stops, so the finding stays open.

## Open

At reltol=1e-4 the standby deck, run once outside CI at every corner, woke and ran its XOR with every dout bit and stored cell right at tt, ff_hot, sf_cold and fs_hot. At fs_hot vdda had not settled within the deck's readings, so that run gives no standby figure, and at ss_cold the deck found no operating point. A copy with both latches of every column held cleared by the sleep clamp had stopped at the same time as before at tt, so that change was not kept. The seeded random sequences of the design review's finding R12 are not built yet.
