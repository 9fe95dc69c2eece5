# Compute clock unknown after reset

## Failure

The reset test in Icarus (tb/novrix_reset_tb.sv, the kit's cell models) starts from power-up with every input unknown. With the clock held high from power-up through reset, gclk stayed unknown after rst_n was released, until the clock next fell: three unknown output bits, one at each check while the clock was held. With a compute cut by reset while the clock stayed high, gclk stayed high after the release.

## Cause

gclk came from the kit's clock gate, sg13g2_lgcp_1, whose enable latch has no reset. The latch is transparent while the clock is low, so with the clock high from power-up it holds whatever state it powered up in, and reset does not reach it. The delay line starts a compute on the rising edge of gclk, so a gclk left high by a cut compute also moves the first edge that the delay line sees after reset.

## Fix

The compute gate is the same gate built from the kit's latch with reset and an AND: sg13g2_dllrq_1 takes op[1] while the clock is low and is cleared by rst_n, and sg13g2_and2_1 forms gclk from the clock and the latch. While rst_n is low gclk is held low, and at the release the latch stays closed until the clock falls, so gclk cannot glitch. The address and data gates stay the kit's clock gates, because their outputs only clock registers that reset clears. With the change the reset test counts no unknown output in any of its five cases, and a copy with row_d left out of reset counts 99. In a scratch deck at tt with 15 fF on gclk the new gate rose 9 ps sooner than the kit's clock gate (113 against 121 ps) with the same 71 ps slew.
