# Sense hold at ff_hot over mismatch

## Failure

The sense bench holds the bitlines 0.3 VDD apart about half the supply (0.65 against 0.35 VDD) and expects neither latch to set. Rerun over 30 mismatch samples at ff_hot on the netlist with the dout hold in the latch, the sense output rose to 0.60 to 0.674 V against half the supply of 0.66 V. The bench's hold margin (half the supply less the highest sense output in the hold cases) ran from -13.7 to +38.5 mV, with a sigma of 13.4 mV. No wrong bit was latched, but in the worst sample the latch held only because the sense window closed first. At ss_cold the hold margin was 371 to 386 mV and the switch margin 298 to 382 mV.

## Cause

The peak forms as the window closes, not during it. At ff_hot the output stands at about 0.25 V when sense enable falls. As enable_n rises, the enable device's gate overlap kicks the node between the enable and the firing device from 0.85 V to 1.06 V, above its own bitline (0.86 to 0.89 V). The firing device, whose gate sits on the other line at 0.46 V, passes that charge to the output while the slow clear is still off, and the output peaks at 0.63 V. With its source at 0.65 VDD the enable device cuts off early in its swing, so the hold case takes more of the kick than the switch case. At ss_cold the same kick helps the switch: it lifts the output from 0.59 V at the end of the window to a 0.90 V peak.

## Attempts

Each row is one change from the 1/0.13 um firing devices, on the latch that still carried its own dout hold, run with `signoff sim` on the sense bench (schematic) or on scratch copies of it. "Samples" means 30 fixed-seed mismatch samples, and the figures are the lowest margins.

| Change | Hold margin at ff_hot (mV) | Switch margin at ss_cold (mV) | Result |
|---|---|---|---|
| firing devices L = 0.18 um, nominal | 163.6 | 382.6 | not run over samples |
| L = 0.25 um, samples | 237.7 | 311.4 | 0 wrong bits; the macro deck at tt stopped with its timestep too small at 145.045 ns |
| L = 0.3 um, samples | 299.0 | 295.6 | the macro deck at tt stopped at 27.74 ns |
| L = 0.35 um, nominal | 386.5 | 306.7 | |
| W = 1.5 um at L = 0.2, 0.25, 0.3 um, nominal | 181.8, 256.6, 325.6 | 449.1, 427.6, 397.7 | half as much gate load again on each bitline |
| enable devices 0.8 um | 109.4 | 288.0 | |
| enable devices 0.6 um | 163.2 | 248.5 | 1 wrong bit at ss_cold |
| enable devices 0.4 um | 238.7 | 190.8 | 2 wrong bits at ss_cold, which relies on the same kick |
| enable driver NMOS 0.2 um, so the enable opens later | 41.9 | 313.2 | too little gain |
| clear pull-up 0.15/0.3 or 0.3/0.5 um, so the clear returns sooner | 63.7, 54.8 | 349.0, 346.3 | too little gain |

A copy of the L = 0.3 um macro deck that saved the sense nodes ran past 27.8 ns, so where those decks stopped depends on their step history, and the stop was not traced to the longer devices.

## Fix

The firing devices are 1/0.2 um. The longer channel raises their threshold and lowers their offset: in the hold case at ff_hot one passes 1.4 uA against 2.7 uA at 0.13 um, and with the other line at 0.2 VDD at ss_cold it fires with 34 uA against 43 uA. Drain and source areas are unchanged, and each bitline carries about 0.4 fF more gate.

| Corner | Hold margin, nominal (mV) | Over 30 samples (mV) | Switch margin over 30 samples (mV) |
|---|---|---|---|
| ss_cold | 390.8 | 384.4 to 399.4 | 325.9 to 398.1 |
| sf_cold | 349.3 | 337.3 to 352.2 | 582.6 to 613.9 |
| ff_hot | 195.0 | 167.0 to 212.7 (sigma 10.6) | 787.9 to 796.4 |
| fs_hot | 364.3 | | |

No sample latched a wrong bit. The sense bench's rows sense_switch_and_hold_samples and sense_hold_margin_samples hold these at ss_cold, sf_cold and ff_hot in CI. The switch margin at sf_cold fell from 664 to 683 mV, but it stays above 580 mV in every sample.
