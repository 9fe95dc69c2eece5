# Standby leakage at ff_hot

## Failure

With the array source settled, the whole macro draws 1.42 uA from vdd in standby at ff_hot (schematic, standby testbench), against the specification's 1 uA. vssa settles at 472 mV, above the 200 to 350 mV that the clamp was sized for, because the cells draw 0.86 uA where that sizing assumed 0.5 uA. The first landing's 0.976 uA was taken on an earlier netlist, 20 to 36 ns into sleep, with vssa at 42 mV.

The split below comes from the operating point of the sleeping macro with a zero-volt meter in each vdd branch, held as in the testbench (the high node of every cell by .ic). It was run once at ff_hot, outside CI.

| Branch | vdd current (uA) | Plan's budget (uA) |
|---|---|---|
| Cells, 256 | 0.77 | 0.35 |
| Precharge, 32 bitlines | 0.32 | |
| Sleep switch, with the periphery header | 0.20 | 0.15 for the header, 0.1 for clamps, buffer and footer |
| Sense enables | 0.04 | |
| Total at the operating point | 1.34 | 0.6 |

The transient reads 0.09 uA more than the operating point. There the pull-ups also carry the off current of the pull-downs on the high side, which the held nodes supplied at the operating point.

## Cause

The cell's pull-ups are 0.75/0.2 um. At ff_hot an sg13_lv PMOS at L = 0.2 um leaks 4.2 nA per um (the plan's device table under Budgets), about 3 nA a cell and 0.8 uA for the array. Raising the array's source does not reduce this, because the pull-up's source stays at vdd.

In sleep, precharge holds every bitline at vdd while the write drivers lose their supply. Each bitline then leaks through its driver's 1/0.13 um pull-down, whose gate sits near ground, about 7 nA at ff_hot and 0.23 uA for the 32 bitlines by the same device figures. Most of the precharge branch is this current.

## Options

None of these was simulated, because each changes a leaf cell.

- Narrower or longer pull-ups. The pull-up sets the cell's write trip, so the write-trip bench must hold its window at fs_hot, ff_hot and sf_cold again.
- Write-driver pull-downs that are cut off in sleep, for example by a series device on the always-on clamp, or bitlines that are not held at vdd in sleep. The second needs a retention check of cells whose high node faces a low bitline.
- A narrower or longer periphery header, at the cost of droop (see Periphery header: droop and off current).

Retention is not the problem. After 1.1 us of sleep with vssa at 472 mV and the wake that follows, every cell still held its bit at ff_hot.

## Attempts

Each attempt below was made on a copy of the cells and run with the standby testbench at ff_hot (schematic). None is in the design yet, because none reaches 1 uA on its own and the cell and header changes leave thin margins elsewhere.

| Attempt | Standby current (uA) | vssa (mV) | Cost |
|---|---|---|---|
| Present design | 1.42 | 472 | |
| 1. Each write pull-down a stack of two 1.5/0.13 um devices | 1.27 | 472 | 12% less pull-down drive at ss_cold; the driver's NOR pull-downs widened from 0.2 to 0.5 um to keep the release gap |
| 2. Cell pull-ups 1.0/0.3 um | 1.29 | 375 | write trip 240.7 mV below half the supply at fs_hot over 30 samples (limit 220), 68.7 mV at sf_cold for mean less 3 sigma (limit 60) |
| 1 and 2 with a 40 um periphery header | 1.06 | 375 | the header's steady 3 mA droop grows from 190 to 465 mV at ff_hot, and a macro run at ss_cold did not finish |

Narrower pull-ups (0.5/0.2, 0.6/0.3 and 0.4/0.3 um) cut the leakage further but failed the hot write trip (210.7, 180.7 and 116.7 mV). After the three attempts the cells still draw 0.73 uA, because raising the array source does not reduce the pull-ups' leakage. A separate array supply that sits about 0.3 V below vdd in sleep, with the n-wells on vdd, cuts a 0.75/0.2 um pull-up's leakage from 3.0 to 0.76 nA. A rough model of it, without a clamp on the array supply, gave 0.66 uA, but it let the cells' supply fall to 0.47 V across the cell, so it needs a clamp, a new bitcell pin and retention runs at every corner.
