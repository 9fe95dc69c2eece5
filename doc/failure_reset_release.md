# Whole-macro transient stopped at reset release

## Failure

With the dout capture moved to the rows, the macro bench stopped at sf_cold with 'timestep too small' at 2.847 ns, 0.8 ns after the bench released rst_n, and macro_100 stopped there at 2.417 ns, as it had on the netlist before. ngspice named the inner node of the bench's clock buffer each time. That buffer's input stays at 0 V until 4 ns, and its inner node is the first free node of the deck, which ngspice names whenever Newton's method fails on every node at once, so the name does not point at the cause.

## Cause

A copy of the sf_cold deck that saved every node showed what moved in the last accepted steps. rst_n, driven by the bench's sg13g2_buf_1, rose from 0 to 0.95 V over 0.8 ns, because it fed the reset pins of all 30 sequencer flops (about 0.1 pF) as well as the sleep switch. The five flops whose D input was high (op, two addr_d bits and one addr_b bit) resolved their master latches together on that slow edge, and one inner node of each (between the stacked PMOS of the master's feedback) floated up to 1.30 V against a 1.08 V supply. The step had grown to 0.25 ns over the slow ramp, ngspice accepted one step across the five flips, and every smaller step after it failed.

Three copies of the same deck, each with one change, ran past the stop to 3.2 ns: a sg13g2_buf_8 as the bench's reset driver, method=trap, and reltol=1e-4. The last two change the solver only and were not adopted.

## Fix

The macro buffers rst_n with one sg13g2_buf_4 on vddp before the sequencer, so the pin carries one gate and the flops see a sharp edge whatever the host's driver. The sleep switch still takes rst_n from the pin, because it must act while vddp is off. With this change the macro and macro_100 benches ran through at sf_cold with 0 errors, and macro_100 gives a figure there for the first time.

## Open

The standby deck still stops 2 to 4 ns after sleep falls at tt, sf_cold and fs_hot, while vddp ramps up over about 2 ns and every gate of the periphery powers up at once, and its operating point fails at ss_cold. A copy with both latches of every column held cleared by the sleep clamp stopped at the same time at tt, so that change was not kept. The wake at those corners is listed in signoff/pending.
