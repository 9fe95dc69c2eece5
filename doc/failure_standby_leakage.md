# Standby leakage at ff_hot

## Failure

With the array source settled, the whole macro drew 1.42 uA from vdd in standby at ff_hot (schematic, standby testbench), against the specification's 1 uA. vssa settled at 472 mV, above the 200 to 350 mV that the clamp was sized for, because the cells drew 0.86 uA where that sizing assumed 0.5 uA. The first landing's 0.976 uA was taken on an earlier netlist, 20 to 36 ns into sleep, with vssa at 42 mV.

The split below comes from the operating point of the sleeping macro with a zero-volt meter in each vdd branch, held as in the testbench (the high node of every cell by .ic). It was run once at ff_hot, outside CI.

| Branch | vdd current (uA) | Plan's budget (uA) |
|---|---|---|
| Cells, 256 | 0.77 | 0.35 |
| Precharge, 32 bitlines | 0.32 | |
| Sleep switch, with the periphery header | 0.20 | 0.15 for the header, 0.1 for clamps, buffer and footer |
| Sense enables | 0.04 | |
| Total at the operating point | 1.34 | 0.6 |

The transient read 0.09 uA more than the operating point. There the pull-ups also carry the off current of the pull-downs on the high side, which the held nodes supplied at the operating point.

## Cause

The cell's pull-ups were 0.75/0.2 um with their sources on vdd. At ff_hot an sg13_lv PMOS at L = 0.2 um leaks 4.2 nA per um, about 3 nA a cell and 0.8 uA for the array. Raising the array's source does not reduce this, because the pull-up's source stays at vdd.

In sleep, precharge holds every bitline at vdd while the write drivers lose their supply. Each bitline then leaked through its driver's 1/0.13 um pull-down, whose gate sits near ground and whose source was on vss, about 7 nA at ff_hot and 0.23 uA for the 32 bitlines.

## Fix

The pull-ups now take their sources from an array supply (vdda) of their own in each column, with their n-wells on vdd. The column's precharge cell, which sits on the ungated supply, carries the switch:

| Device | Size | Role |
|---|---|---|
| Header | 6/0.2 um, two fingers | vdd to vdda while awake, gate on clamp, so it is off in sleep and during reset |
| Diode | 0.15/10 um, gate and drain on vdda | stops vdda about 0.3 V below vdd in sleep |
| Cell pull-ups | 0.8/0.2 um, source on vdda | widened from 0.75 um to restore the write trip |
| Clamp pull-down in the sleep switch | 2/0.13 um | widened from 0.5 um for the headers' gates on clamp |

In sleep, vdda falls until the cells' leakage equals the header's off current and the diode's current. At 0.3 V below vdd a pull-up leaks about a quarter of its former current, because its source sits below its well and it has less drain bias. The header's off current feeds most of what the array draws, so its width is limited by the standby current as well as by the write trip.

The 16 headers add 96 um of gate at L = 0.2 um to clamp. In a copy of the sleep switch testbench that measures clamp's fall after rst_n rises, they slowed it from 0.96 to 1.54 ns at tt and from 1.63 to 2.49 ns at ss_cold. In the macro testbench, whose first XOR follows the reset release by 2 ns, the word-line clamps then still held when the first compute began (see Results). The clamp's pull-down was widened from 0.5 to 2 um, which brings the fall back to 0.98 and 1.65 ns and adds about 13 nA of off current at ff_hot.

The write drivers' bitline pull-downs now return to vssa instead of vss. In sleep their gates sit near ground and their sources at vssa, so they are turned hard off against the precharged bitlines. While awake the footer holds vssa near ground, and the write-back current of the 16 columns flows through it.

The header's on-resistance sits in series with the pull-up in a write or a pseudo-write. With 0.75/0.2 um pull-ups it moved the write trip 20 mV closer to half the supply at fs_hot and 14 mV further from ground at sf_cold. The pull-ups were widened to 0.8 um, which puts both ends back within a few mV of their former margins. The write trip testbench now draws the cell's supply through the precharge cell. Because its instance follows the cell's, each sample draws the same mismatch for the cell as before.

| Write trip, write_trip bench, schematic | Limit | 0.75 um, no header | 0.75 um, header | 0.8 um, header |
|---|---|---|---|---|
| fs_hot, nominal, below half the supply | 220 mV | 294.7 | 274.7 | 288.7 |
| fs_hot, worst of 30 samples | 220 mV | 254.7 | 236.7 | 248.7 |
| fs_hot, mean less 3 sigma | 220 mV | 236.1 | 217.4 | 230.7 |
| ff_hot, worst of 30 samples | 220 mV | | | 274.7 |
| ff_hot, mean less 3 sigma | 220 mV | | | 256.9 |
| sf_cold, nominal | 60 mV | 141.2 | 155.2 | 145.2 |
| sf_cold, worst of 30 samples | 60 mV | 83.2 | 99.2 | 89.2 |
| sf_cold, mean less 3 sigma | 60 mV | 71.1 | 86.5 | 76.7 |

## Results

Standby testbench, schematic, one run per corner. vdda is read in column 0, and the readings are taken 0.5 and 1.5 us into sleep. The sf_cold and ss_cold rows, and the copies that end in sleep at those corners, were run before the clamp's pull-down was widened and were not repeated. The other rows are from the final netlist.

| Corner | Standby current (uA) | vssa (mV) | vdda (mV) | Wake XOR errors | Wrong storage nodes |
|---|---|---|---|---|---|
| ff_hot | 0.786 | 188.5 | 1026.2 | 0 | 0 |
| tt | 0.014 | 5.1 | 905.7 | 0 | 0 |
| fs_hot | not settled | 88.4 | 960.2 | stopped | stopped |
| sf_cold | 0.005 | 1.8 | 785.9 | stopped | stopped |
| ss_cold | none | | | none | none |

At ff_hot vssa drifted by 0.14 mV and vdda by 1.2 mV between the readings. With the clamp's pull-down still at 0.5 um the ff_hot run gave 0.773 uA with the same levels and checks.

At fs_hot vdda was still falling by 27 mV per microsecond, so the testbench printed no current. The operating points of the array alone put vdda near 0.94 V there. The run then stopped with 'timestep too small' 2.4 ns after sleep fell, at the sleep pin. With the clamp's pull-down at 0.5 um the same testbench had run through the wake at fs_hot with a right XOR and every storage node right. The pull-down does not switch until rst_n rises, 8 ns after sleep falls, so this stop is taken as another case of the numerical trouble described below.

At sf_cold the run stopped with 'timestep too small' 3.7 ns after sleep fell, at the inner node of the kit buffer that drives the sleep pin. The previous netlist stops in the same way at sf_cold (1.11 us, same node), so this is not caused by the array supply. At ss_cold the operating point was still in source stepping after 12 CPU-minutes and the run was stopped. The previous netlist failed dynamic and true gmin stepping there as well. Retention at both cold corners and at fs_hot was checked on a copy of the testbench that ends at the second reading and checks every storage node against the stored pattern, with the threshold halfway between vdda and vssa. At sf_cold every node was right after 1.5 us with vdda at 786 mV, and at fs_hot, on the final netlist, with vdda at 960 mV and vssa at 88 mV. At ss_cold the copy needed a shunt of 1 Tohm on every node (rshunt=1e12, as the column testbenches use) to reach its operating point, and every node was right with vdda at 779 mV. At the cold corners vdda barely moves within the run, so it stays where the testbench starts it (vdd - 0.3 V). The operating points of the array alone put it at 0.76 V at ss_cold and 0.82 V at sf_cold.

Changes to the testbench against these stops were tried at sf_cold, and none is kept. With the readings moved to 3 and 4 us, so that fs_hot would settle, the run stopped in the same way with a 1 ns sleep edge instead of 50 ps, with reltol=1e-4, with the sleep pin driven straight from its source (the stop moved to the buffer on rst_n), and with a 2 ns maximum step instead of 20 ns. With the later readings and the sleep pin straight from its source, the ff_hot run stopped as well, at the XOR's clock edge, at both maximum steps.

vssa in sleep at ff_hot is now 188 mV, below the 200 to 350 mV in which the sleep switch testbench holds the clamp with a 0.5 uA stand-in for the array. The array now puts about 0.4 uA into vssa, and the raised source is no longer what limits the standby current.

The macro testbench at tt (schematic, trim code 2) gave 0 errors on the previous netlist and in both runs below, and the energy per XOR cycle did not rise.

| Macro testbench, tt | Previous netlist | Array supply, clamp pull-down 0.5 um | Array supply, clamp pull-down 2 um |
|---|---|---|---|
| Worst XOR cycle (pJ) | 4.725 | 4.727 | 4.727 |
| Mean of the four XOR cycles (pJ) | 4.396 | 4.451 | 4.393 |
| First XOR after reset (pJ) | 4.331 | 4.552 | 4.318 |
| Bitline less half the supply at word line B, first XOR (mV) | 26.7 | 44.3 | 35.6 |
| Array, worst cycle (pJ) | 0.892 | 0.893 | 0.893 |
| Rows, worst cycle (pJ) | 1.984 | 1.985 | 1.984 |

The sleep switch testbench met both of its rows at every corner with the headers' gates on clamp and the 2 um pull-down: vssa in sleep 327 mV at tt, 303 mV at ss_cold, 225 mV at ff_hot, 276 mV at sf_cold and 317 mV at fs_hot, no wrong clamp level, and 211 nA from vdd in sleep at ff_hot, 13 nA more than before. The history testbench gave 0 wrong bits at tt, ss_cold and ff_hot. The disturbance testbench at ff_hot, one run without mismatch, gave 206.4 mV and no flips. Both were run before the clamp's pull-down was widened, which does not act in them because their sleep and rst_n pins stay constant.

The vssa bounce that the write-back current now causes in the footer was not measured.

## Attempts

Every attempt below was run with the standby testbench at ff_hot (schematic). The first three were made on copies of the cells, and the last two are the cells as they now stand.

| Attempt | Standby current (uA) | vssa (mV) | Cost |
|---|---|---|---|
| Previous design | 1.42 | 472 | |
| 1. Each write pull-down a stack of two 1.5/0.13 um devices | 1.27 | 472 | 12% less pull-down drive at ss_cold; the driver's NOR pull-downs widened from 0.2 to 0.5 um to keep the release gap |
| 2. Cell pull-ups 1.0/0.3 um | 1.29 | 375 | write trip 240.7 mV below half the supply at fs_hot over 30 samples (limit 220), 68.7 mV at sf_cold for mean less 3 sigma (limit 60) |
| 1 and 2 with a 40 um periphery header | 1.06 | 375 | the header's steady 3 mA droop grows from 190 to 465 mV at ff_hot, and a macro run at ss_cold did not finish |
| 4. Array supply with header and diode, pull-downs on vssa, pull-ups 0.8/0.2 um | 0.773 | 188 | the first XOR after reset started before clamp had fallen |
| 5. The fourth, with the clamp's pull-down at 2 um | 0.786 | 188 | see Fix |

Narrower pull-ups (0.5/0.2, 0.6/0.3 and 0.4/0.3 um) cut the leakage further but failed the hot write trip (210.7, 180.7 and 116.7 mV).

Before the fourth attempt, the array alone was solved at its operating point for each corner: 256 cells, bitlines held at vdd, the write pull-downs off and the sleep switch, with vdda set by an ideal drop in each column. At ff_hot the cells drew 0.84 uA with no drop, 0.47 uA at 0.2 V, 0.38 uA at 0.3 V and 0.32 uA at 0.4 V. A drop alone leaves the bitlines' 0.23 uA, so it could not reach 1 uA with margin, and the pull-downs on vssa cut that branch to 0.009 uA at a 0.3 V drop. A header alone, without the diode, let vdda fall to 0.79 V at ff_hot (6 um) and to 0.47 V at fs_hot, where the fast pull-downs leak far more than the slow header. The diode holds it. Its length sets the drop: 0.15/3, 0.15/10 and 0.15/20 um gave 0.24, 0.30 and 0.34 V at ff_hot, and 0.32, 0.38 and 0.42 V at fs_hot. The diode of 0.15/10 um left the cells at least 0.76 V in these operating points (ss_cold), with vdda at 0.94 V at fs_hot and 0.82 V at sf_cold.

The header's width trades the write trip against the standby current. 6/0.2 um has an on-resistance of about 550 ohm at fs_hot and ss_cold and leaks about 19 nA a column at ff_hot with 0.3 V across it. For a given ratio of on to off current L = 0.2 and 0.3 um are equal, 0.13 um is about 50% worse and 0.5 um about 5% worse.
