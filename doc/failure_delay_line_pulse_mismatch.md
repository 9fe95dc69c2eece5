# Delay line: pa and pb widths apart

## Symptom

In early versions of the delay line, pb was wider than pa by up to 35 ps at tt and by 20% at ff_hot, against a limit of 5%.

## Cause

The trimmed stage of pa was started by the detector of the t1 stage, and the trimmed stage of pb by the detector of the gap stage. The t1 ramp is slow and the gap ramp is fast, so the two detector outputs rose at different rates. The next ramp starts partway up that edge, while the pulse starts at its end, so the offset between the two depended on the previous stage. A compute-window gate hung on the t1 detector added load that the gap detector did not have.

## Fix

Each trimmed stage and its pulse now start from the same buffered copy of the previous detector (d1_late and d3_late), whose edge is sharp whatever the ramp before it. The ramp latch was widened to 0.8 um so that every detector snaps once it trips, and the compute window for pre_n has its own detector on the t1 ramp. The worst mismatch over all codes is now below 1% at every corner that was run.
