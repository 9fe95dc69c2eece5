# Delay line: uneven trim steps

## Symptom

With mirror legs drawn in steps of 1.16, the pulse width T of the delay line rose by only 11 to 16% from one code to the next, and the span from code 0 to code 7 was 2.5 at tt and 2.6 at ss_cold, short of the required 2.8.

## Cause

T is not only the ramp of the trimmed stage. Every code also carries the turn-on of the start switch, the ramp detector and one inverter, about 0.09 ns at tt and 0.12 ns at ss_cold. This fixed part does not scale with the leg current, so it compresses the ratio between codes, most of all at the low codes.

Two attempts to remove the fixed part failed. Cutting each pulse with the raw detector output through a NOR gate made the internal pulse of code 0 shorter than the rise time of the NOR gate, and pa and pb never appeared at ss_cold. Per-leg transmission gates on the start signal added their own slow edge and made the offset worse.

## Fix

The legs are drawn in steps of 1.245 (12 um down to 2.59 um at L = 0.5 um), which restores a span of 2.88 at tt and 2.93 at ss_cold. The steps now run from about 12% at the low codes to about 20% at the high codes. A smaller offset would need a faster start path, which has not been tried.
