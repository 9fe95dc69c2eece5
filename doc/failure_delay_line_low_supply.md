# Delay line at fast process, 125 C and 1.08 V

## Failure

At the crossing ff_hot_low (ff, 1.08 V, 125 C, bcs passives) the delay-line testbench gave a trim span of 2.58 against at least 2.8, and a precharge window of 0.589 ns against at least 0.6 ns. Both rows hold at the other three crossings (see "Corner crossings"). The rows that depend on them still held at ff_hot_low, because the trim testbench put the bitline 3.7 mV above half the supply at code 3 and the history testbench found no wrong bit. The circuit has not been changed.

## Cause of the short span

The pulse T of word line A comes from stage 2 of the line. When d1_late rises, d2_ramp discharges through the input device (1.5/0.13 um), the selected code switch and its mirror leg, and the pulse ends when the detector inverter and d2_n have switched. Part of T is set by the leg current and part is not. Taking the legs of codes 0 and 7 (12 and 2.59 um, a ratio of 4.63) as exact, the two parts follow from the pulses at both codes. The table compares the two supplies at ff and 125 C with bcs passives.

| Supply | T at code 0 | T at code 7 | Span | Part not set by the leg | Leg-set part at code 0 |
|---|---|---|---|---|---|
| 1.32 V | 123 ps | 356 ps | 2.89 | 59 ps | 64 ps |
| 1.08 V | 160 ps | 414 ps | 2.58 | 90 ps | 70 ps |

The part that the leg current does not set grows by half at 1.08 V, while the leg-set part grows by 10%. In the same runs, d2_n fell 108 ps after d2_ramp crossed half the supply at code 0 and 180 ps at code 7, against 81 and 116 ps at 1.32 V. The widest leg also runs short of headroom. At code 0 the two 1.5 um devices in series with it carry about 70 uA, and when the ramp crosses half the supply the leg's drain stands at 0.135 V, below its saturation voltage of 0.22 V (0.21 V at 1.32 V).

## Cause of the short precharge window

The window runs from the fall of pre_n, at the end of release, to the rise of word line A. Both are timed from the rising edge of gclk.

| Supply | pre_n falls | Word line A rises | Window |
|---|---|---|---|
| 1.32 V, wcs passives | 0.523 ns | 1.142 ns | 0.620 ns |
| 1.08 V, bcs passives | 0.706 ns | 1.295 ns | 0.589 ns |

The release path is made of plain gates and slows by 35% at 1.08 V. Word line A follows stage 1, a current-starved ramp whose swing shrinks with the supply at a fixed current, and slows by only 13%.

## Proposed fix

The span can be restored by shortening the low codes rather than lengthening code 7, because the end of sense at code 7 is already 3.98 ns at ss_cold_bcs against 4.0 ns. In a copy of the netlist (stage 2 only), a code-0 leg of 15 um with its switch widened to 3 um gave spans of 2.93 at ff and 1.08 V, 3.08 at ff and 1.32 V, and 3.38 at ss, -40 C and 1.08 V, where code 7 also shortened from 746 to 723 ps. Codes 1 to 6 must then be spaced again between the new ends (steps of about 1.285), stage 4 must change alike to keep pulse B matched, and the delay_line, trim and macro testbenches must be run again.

The precharge window can be restored by removing about 25 ps from the path from the columns' write enable to pre_n (pre_y, pre_z and the precharge replica). The release window would then be about 0.19 ns at ff_hot_wcs against its floor of 0.1 ns. Lengthening stage 1 instead would push the end of sense at ss_cold_bcs over 4.0 ns.
