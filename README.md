# Novrix

Novrix is a 16-word by 16-bit compute SRAM macro on IHP SG13G2, built from sg13_lv devices for 1.08 to 1.32 V and -40 to 125 C. In one 50 MHz cycle it XORs two stored rows into a third, for the XOR steps of a ChaCha20 quarter round. It also writes a row from din and reads a row to dout.

Compute opens word line A for a pulse T, closes it, and opens word line B for an equal pulse. T is set by a current-starved delay line and a 3-bit trim so that a bitline falls to about half the supply under one pulse. BL then stays high only when both cells hold 1, and BLB only when both hold 0. Each side of the sense pair is a PMOS gated by the opposite bitline and fed from its own bitline, so it fires only when its own line stands a threshold above the other. It sets an AND or a NOR latch, both of which are cleared at the start of every compute, and the write driver stores their NOR, which is the XOR, into row D on the clock's low phase. One gate forms that NOR for both the write driver and dout, and a generator in the rows closes every latch's dout capture at the same time, on one pair of lines, once the latches have settled.

```
            clk rst_n op addr_a addr_b addr_d din          trim ibias   sleep
               |                 |                          |    |        |
        +------v-----------------v------+        +----------v----v--+ +---v----------+
        | sequencer (SystemVerilog,     |--gclk->| delay line       | | sleep switch |
        | sg13g2 cells): op, addresses, |        | pa pb se pre_n wb| | vddp  vssa   |
        | data, clock gates             |        +--------+---------+ | clamp        |
        +--+-----------+-------------+--+                 |           +--------------+
           | row_a     | row_b       | row_d              |
        +--v--+     +--v--+       +--v--+         +-------v-----------------------+
        | dec |     | dec |       | dec |-------->| 16 word-line drivers          |
        +-----+     +-----+       +-----+         +-------+-----------------------+
                                                          | wl0..wl15
        +-------------------------------------------------v-----------------------+
        | 16 columns: 16 bitcells, precharge, sense pair, latch, write driver     |
        +-------------------------------------------------+-----------------------+
                                                          | dout[15:0]
```

## Results

Unless a line says otherwise, every figure comes from the whole run of `.ci/run` on a clean clone of commit 4a846f3 on 2026-12-22, which gave the same figures as the run of 8b5a396 before it. `signoff run signoff/novrix.toml` ended SIGNOFF OPEN with 39 of 40 spec items passed (energy_per_cycle, listed in `signoff/pending`, is the one left) and all four of its planted faults caught, and `signoff run signoff/novrix_column.toml` ended SIGNOFF PASS. The rows marked "extracted column" below ran on Magic's capacitance extraction of the drawn column (layout/novrix_column.tcl) in the 16 columns of the macro, with every other block (sequencer, rows, delay line, sleep switch) on its schematic; signoff's own table calls them "met on the schematic", because those other blocks are not drawn. The rows marked "schematic" ran on the column's schematic, to which the schematic macro bench adds the drawn bitlines' wire (25 fF a line). The model's figures come from the real-number model (doc/model.md) against the extracted column. The commits after 4a846f3 change documents, the wording of `signoff/pending`, and the model benches' scripts, whose run settings and parameter file now come from one pair of helpers; the logic and model benches gave the same figures at tt after that change, and the whole CI run on a clean clone of f400d82 gave the same figures for every row and fault (Simulation time).

| Row | Limit | Worst figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| function_typical | 0 bits | 0 | tt | extracted column | met |
| function_every_corner | 0 bits | 0 | every corner | extracted column | met |
| xor_100mhz_typical | 0 bits | 0 | tt, macro_schematic | schematic with the drawn bitline wire | met |
| xor_50mhz_trimmed | 0 bits | 0 | every corner | extracted column | met |
| bitline_at_wordline_b | +-120 mV | -83.6 mV | ff_hot (code 7) | extracted column | met |
| storage_disturbance | 300 mV | 254.1 mV | ff_hot, sample 10 of 30 | extracted column | met |
| storage_flips | 0 cells | 0 | 30 samples at ss_cold and ff_hot | extracted column | met |
| energy_per_cycle | 4 pJ | 5.28 pJ | tt, macro_schematic | schematic with the drawn bitline wire | open |
| standby_leakage | 1 uA | 0.776 uA | ff_hot | extracted column | met, on a settled array source and array supply (vssa 187.2 mV); the wake XOR and all 256 cells were right |
| model_access_time | +-15% | -8.06% | tt (-5.89 to -7.80% at the other corners) | model against the extracted column | met |
| logic_bench | 0 failures | 0 of 891 checks | tt | model and sequencer RTL | met |
| logic_reset | 0 unknown outputs | 0 in 119 checks | tt, five cases from power-up | sequencer RTL with the kit's cell models | met |
| flow_routing, flow setup and hold | 0 violations, no negative slack | 0 violations; setup 0.000 ns (latch borrowing), hold 0.127 ns slow and 0.329 ns fast | slow and fast Liberty corners | routed sequencer | met (Sequencer flow) |
| xor_100mhz_every_corner (stretch) | 0 bits | 0 | every corner | extracted column | met |
| energy_stretch (stretch) | 2.5 pJ | 5.28 pJ | tt | schematic with the drawn bitline wire | missed |
| column_area (stretch) | none | 498.9 um2 | novrix_column | drawn column | printed |

The macro_schematic bench runs at tt, in one transient, the macro bench's 50 MHz sequence and then four XORs and a read at 100 MHz, and reads each block's energy from its own supply meter. The worst XOR cycle took 5.28 pJ: bitlines and array 1.68, column periphery 0.66, rows with the delay line 2.07, sequencer 0.62 and bias 0.24 pJ. The mean of the four 50 MHz XOR cycles was 4.60 pJ. With the 8 fF estimate of bitline wire and trim code 2 (run of 68f94b4) the worst cycle had taken 4.55 pJ; the drawn bitlines and the longer pulses they need account for the difference (design note Energy per XOR cycle over 4 pJ).

The trim search keeps the nearest code at or below half the supply, within 120 mV of it (design note Sense outputs on the drawn column). These are the codes and bitline levels as word line B rose, from the trim bench and from the first XOR of the whole macro (extracted column):

| Corner | Code | Trim bench (mV) | Macro bench, 50 MHz (mV) | Macro bench, 100 MHz (mV) | At code 3 in the trim bench (mV) |
|---|---|---|---|---|---|
| tt | 6 | -28.6 | +0.5 | +0.3 | +231.2 |
| ss_cold | 7 | -62.9 | -14.6 | -14.9 | +257.9 |
| ff_hot | 7 | -83.6 | -67.7 | -67.2 | +315.4 |
| sf_cold | 7 | -18.0 | +17.8 | +18.8 | +287.6 |
| fs_hot | 6 | -46.4 | -23.4 | -23.9 | +247.1 |

On the schematic column with 8 fF of wire the codes had been 2 to 4. The top code is now in use at three corners (design review R18, `signoff/pending` trim_headroom).

The project's own rows, from the budgets of the plan, all from the same run (schematic cells, except the latch history, which runs on the extracted column):

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| sense pair, 0.6 VDD split switches and 0.3 VDD holds | 0 wrong bits | 0 | ss_cold, sf_cold, ff_hot and fs_hot, and 30 samples at ss_cold, sf_cold and ff_hot |
| sense hold margin, 0.3 VDD split, over 30 samples | at least 0 mV | 118.3 mV | ff_hot, sample 7 |
| latch history, four in-place XORs with alternating results, dout checked 1 ns after the next edge, trimmed | 0 wrong bits | 0 | every corner, extracted column |
| bitcell write trip below half the supply | at least 220 mV | 288.7 mV nominal, 248.7 mV over 30 samples, 230.7 mV mean less 3 sigma | fs_hot |
| bitcell write trip | at least 60 mV | 145.2 mV nominal, 89.2 mV over 30 samples, 76.7 mV mean less 3 sigma | sf_cold |
| decoder outputs | 0 wrong | 0 | every corner |
| word-line pulses A against B | at most 5% | 0.0007% | fs_hot |
| array source in sleep, 0.5 uA stand-in load | 200 to 350 mV | 327 mV | tt |
| sleep clamps | 0 wrong | 0 | every corner |
| delay line trim span | at least 2.8 | 2.85 | fs_hot |
| delay line pulse B against pulse A | at most 5% | 1.30% | sf_cold |
| precharge at the columns to word line A | at least 0.6 ns | 0.623 ns | ff_hot |
| write enable off to precharge on, at the columns | at least 0.1 ns | 0.218 ns | ff_hot |
| precharge off to write enable on, at the columns | at least 0.1 ns | 0.211 ns | ff_hot |
| precharge back on after a read | at most 0.1 V on pre_n | 0.00002 V | ff_hot |
| sense window | at most 0.4 ns | 0.392 ns | ss_cold |
| end of sense at code 7 | at most 4 ns | 3.98 ns | ss_cold |

The sense hold margin over 30 samples at ff_hot fell from 167.0 mV (run of 68f94b4) to 118.3 mV when the sense pair's clear PMOS went from 0.5 to 1 um long; the cause of that step was not traced further. The faults check of signoff/novrix.toml passed with all four of its planted faults caught, each a patch to a copy of the project (tests/faults and tests/cases):

| Fault | Slip | Caught by |
|---|---|---|
| sense_on_own_bitlines | each sense PMOS gated by its own bitline | sense row, at its four corners |
| delay_line_code7_leg_short | the code-7 mirror leg of word line A's stage drawn at the code-6 leg's size, which moves the model's code-7 pulse | pulse match row of the delay-line bench, at every corner (17.1% at tt in a run by hand) |
| read_row_b_not_forced | a read no longer forces row B to row A in the sequencer | logic bench (493 of 891 checks failed in a run by hand) |
| row_d_not_reset | row_d left out of the sequencer's reset | reset row |

The logic bench made 891 checks with no failure, and the model agreed with the transistors within -5.9 to -8.1% at the five corners, early at every one (doc/model.md, which also describes the parameter script).

The column's own configuration, signoff/novrix_column.toml, judges every drawn cell by DRC (zero errors in the kit's KLayout deck), LVS (a match) and extraction, and holds one row on the column alone: the column bench (benches/column.sp) drives two extracted columns from ideal sources with the delay line's timing at tt, searches the word-line pulse that puts the bitline at half the supply as word line B rises, and runs four in-place XORs whose results alternate. It gave 0 wrong bits at all five corners, with pulses of 0.391 ns at tt, 0.653 ns at ss_cold, 0.316 ns at ff_hot, 0.566 ns at sf_cold and 0.341 ns at fs_hot and the bitline within 6.3 mV of half the supply. Its planted layout fault (tests/faults/sense_bitline_contact_missing.patch, one of the sense pair's two bitline contacts left out) made LVS fail, and its faults check passed. signoff/novrix.toml is of kind models and runs no LVS, so the layout fault lives in the column's configuration.

The dout capture lines close 1.28 to 1.68 ns after se falls over the five corners, and a latch takes 17 to 30 fJ a cycle at tt instead of 37 to 49 fJ, from copies of the history bench run by hand on the netlist of e0cc024, before the sense devices were lengthened and before the column was drawn. Outside CI, on commit 536300d (schematic column with 8 fF of bitline wire, trim code 3), the standby deck ran once at every corner. It woke and ran its XOR right at all five, and gave 0.014 uA at tt, 0.0054 uA at sf_cold, 0.0006 uA at ss_cold and, with 4 us of sleep before its readings, 0.292 uA at fs_hot (datasheet, Standby and wake). On the extracted column the standby deck ran at tt with trim code 6 once outside CI, with `signoff sim`: 0.013 uA, and the wake XOR and every cell right. `make sequences` ran two seeded random sequences of eight cycles on the macro deck at every corner, on the schematic column of 68f94b4, with no wrong bit and no stop (design note Whole-macro transient stops); it was not rerun on the extracted column. Outside CI, each block's shortest bench was also run once at four crossings of process, supply, temperature and passives, on the netlist before the array supply was added. Two delay-line rows missed at ff, 1.08 V and 125 C (trim span 2.58, precharge window 0.589 ns), and every other row held (design note "Corner crossings").

## Layout

The column's layout is drawn by one Magic Tcl script, layout/novrix_column.tcl, which `make layout` (part of `make all`) runs into build/layout. It draws every leaf cell of the column and assembles the column from them: the 16-cell array at the top, then the precharge cell, the sense pair, the latch and the write driver, on one vertical axis. The column is 4.00 by 124.72 um, 498.9 um2. In the CI runs of 4c46a69 and 4a846f3, signoff/novrix_column.toml found zero errors in the kit's KLayout DRC deck and an LVS match for all seven drawn cells. The array is matched against a 16-cell netlist in layout/, and the column against netlist/novrix_column.spice, which the benches also use.

| Cell | Size (um) | Devices | Wiring in Magic's extraction (fF) | Notes |
|---|---|---|---|---|
| novrix_column | 4.00 by 124.72, 498.9 um2 | 178 | 192.7 | bitlines continuous on metal2 with mirrored jogs; sense outputs down to the latch on metal3; vdda and vdd on metal3, vss and vssa on metal4 |
| novrix_bitcell | 2.76 by 4.10 at the pitch | 6 | 4.4 | halves mirrored about the cell's axis, bl and blb on metal2, rails shared by mirrored neighbours |
| novrix_bitcell_array | 2.76 by 65.6 | 96 | 68.6 | vdda, vdd and vssa come in pieces that the column straps |
| novrix_precharge | 4.00 by 14.50 | 5 | 6.0 | bitline pull-ups mirrored under one pre_n gate; the 0.15/10 um diode runs up the axis and sets the height |
| novrix_sense | 4.00 by 10.94 | 10 | 10.1 | the firing and enable PMOS of each side side by side and mirrored; the crossed gates run on metal2 and metal3; the clear PMOS 1 um long across the cell |
| novrix_latch | 4.00 by 18.56 | 42 | 21.8 | AND and NOR latches mirrored about the axis; a metal2 band left free for the bitlines to pass |
| novrix_write_driver | 4.00 by 14.30 | 24 | 17.0 | bitline pull-downs and their gate drivers mirrored; supply rails joined on metal4 inside the cell |

The bitlines run at 2.24 um apart through the array, the precharge cell and the write driver, and jog symmetrically to 1.66 um apart through the sense pair and the latch. In the column's extraction bl carries 24.2 fF and blb 24.8 fF of wire, coupling included, against the 8 fF that the schematic had estimated, and each sense output 2.4 to 2.6 fF, against the plan's 1 fF for the whole node. The first drawing ran the sense outputs on metal2 between their bitline and se, with 4.0 fF each, and the macro failed at ss_cold; the fixes are in the design note "Sense outputs on the drawn column". Every bench that instantiates the column (macro, macro_100, trim, disturb, history, standby) simulates this extraction, which signoff makes from build/layout/novrix_column.gds at each run (`parasitics = "c"`). Only macro_schematic keeps the column's schematic, as the specification asks for energy and the 100 MHz typical row, and adds 25 fF of wire on each bitline.

doc/layout_novrix_column.png (the column on its side, array on the left), doc/layout_novrix_bitcell.png and doc/layout_novrix_sense.png are drawn from the build by doc/plots/layout_plot.py (`make plots`).

![column](doc/layout_novrix_column.png)

![bitcell](doc/layout_novrix_bitcell.png)

## Simulation time

The whole run of `.ci/run` on a clean clone of 4a846f3 took 22.7 minutes of wall time on 8 cores (`nproc` 8) and 159 CPU-minutes (9,475 s user and 50 s system, from `/usr/bin/time`), with no other simulation on the machine. The run of 8b5a396 before it took 24.6 minutes and 169 CPU-minutes (10,068 s user and 51 s system), with one column bench run beside it, and the last run, of f400d82, 24.8 minutes and 173 CPU-minutes (10,304 s user and 54 s system), with nothing beside it. The three runs simulate the same decks, and the spread of their CPU time was not traced further. On a 2-core machine 159 CPU-minutes are about 80 minutes of simulation, within the 200 CPU-minutes that the budget allows once the column's extraction is in the benches. The run of 4c46a69, the first on the extracted column and before the model, logic, reset and flow benches and their faults, had taken 154 CPU-minutes, and the run of 68f94b4, on the schematic column, 135.

The extraction costs little in itself: signoff extracts the column once a run, in about a second, and its 757 capacitors add no nodes. The macro decks grew by about 15%, with the longer trim codes and the extracted column's coupling capacitors in every deck; the two causes were not measured apart. The cuts of the run before (reltol=1e-3 with chgtol=1e-15 in the whole-macro decks, one-sided .ic preload, a trim search that starts at the corner's likely code and sets the trim pins by `alter`, the short delay-line and sleep-switch transients) all stand.

### CPU by bench

After the CI run of 4c46a69 each bench of that run was run once more alone with `signoff sim` on its clone, timed by the operating system (`/usr/bin/time`, user and system time of the bench and every ngspice run under it), with up to seven ngspice runs sharing the 8 cores and macro_schematic beside them. Together they took 147 CPU-minutes, against 154 for that whole CI run, which also builds, draws the column, runs the tests, DRC, LVS and the planted faults. The benches added after it were timed the same way, one `signoff sim` each: model and logic on the model's branch before the merge, flow on the flow's branch before the sequencer's compute gate changed, and reset on 8b5a396. The column before gives the same measurement on 68f94b4, on the schematic column.

| Bench | Configuration | Runs | CPU (min) | Share | Before (min) |
|---|---|---|---|---|---|
| macro | novrix | 5 | 51.3 | 35% | 44.9 |
| macro_100 | novrix | 5 | 36.0 | 24% | 31.1 |
| disturb | novrix | 60 | 20.2 | 14% | 16.8 |
| macro_schematic | novrix | 1 | 16.3 | 11% | 14.1 |
| delay_line | novrix | 5 | 4.6 | 3% | 4.4 |
| standby | novrix | 1 | 4.2 | 3% | 4.3 |
| history | novrix | 5 | 4.1 | 3% | 2.6 |
| sense | novrix | 94 | 4.0 | 3% | 3.1 |
| column | novrix_column | 5 | 2.4 | 2% | |
| trim | novrix | 5 | 1.7 | 1% | 0.9 |
| decoder | novrix | 5 | 0.9 | 1% | 0.8 |
| write_trip | novrix | 93 | 0.6 | | 0.6 |
| wordline_driver | novrix | 5 | 0.3 | | 0.3 |
| sleep_switch | novrix | 5 | 0.2 | | 0.2 |
| model | novrix | 5 | 5.5 | | |
| logic | novrix | 1 | 0.95 | | |
| flow | novrix | 1 | 0.95 | | |
| reset | novrix | 1 | 0.03 | | |

The macro decks are 104 of the 147 minutes, and nearly all of it is the evaluation of the PSP devices in the transient. The history bench now runs its own trim search before its four cycles, and the trim bench walks from code 3 up to 6 or 7. `make sequences`, outside CI, took about 80 CPU-minutes on the schematic column and was not rerun on the extracted one.


## Use

`signoff` is a tool the project needs; read `signoff help`. Only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure is on the list in `signoff/pending`.

Run the macro bench at the typical corner (macro_schematic gives the energy and the 100 MHz typical row):

```
make all && signoff sim signoff/novrix.toml macro --corner tt
```

Run the tests:

```
make test
```

The standby deck is generated: `make decks` writes benches/standby.sp from benches/standby_deck.py, and a test checks that the committed deck matches. `make crossings` runs the blocks' shortest benches at the four crossing corners, which CI does not run. `make sequences` runs the macro deck on two seeded random sequences of eight cycles at every corner (benches/sequences.toml, results in build/sequences/summary.txt), which CI does not run either. It takes about 80 CPU-minutes.

The reset test (`make reset-test`, and the reset bench in signoff/novrix.toml) runs the sequencer RTL with the kit's cell models in Icarus from power-up through reset: with the clock running, stopped low and stopped high, with a compute cut by reset while the clock stays high, and with a write cut by reset. It counts every output bit that is unknown at each check between the release of reset and the end of the idle cycles after the first operation, and separately every output that is high before the first operation. A copy with row_d left out of reset must raise the unknown count (tests/cases).

`.ci/run` builds everything, runs the tests and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. Its last whole run is described under Simulation time.

## Sequencer flow

The sequencer is also taken through the kit's stock OpenROAD flow, which checks that its RTL places, routes and meets its pin budgets at both ends of the supply and temperature range. The benches still simulate the transistor netlist from `make sequencer`, not this layout. `make flow`, or the flow bench of signoff/novrix.toml, runs flow/run.py. It builds into build/flow from flow/config.mk and the constraints in flow/novrix_sequencer.sdc, then times the final database with OpenSTA at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, with the flow's extracted parasitics. It prints the detailed router's violation count and each corner's worst setup and hold slack, and fails when a report is missing or cannot be read.

The constraints take clk at 50 MHz with 5% early and late derates on cells and nets. gclk is a generated clock on its own pin, because the delay line starts every compute window from it.

| Ports | Latest | Earliest change | Against |
|---|---|---|---|
| op, addr_a, addr_b, addr_d, din, rst_n | 10 ns after the rising edge | 0.5 ns after it | clk |
| row_a, row_b, rsel | 0.5 ns after gclk | the rising edge | gclk (latest), clk (earliest) |
| row_d, data, wop, wsel | 9 ns after the rising edge | 0.1 ns after it | clk |

Each corner is timed in a session of its own. The flow's own final report loads both corners in one session, gives gclk the fast corner's latency against slow data, and shows a row output 0.28 ns short.

| Figure | Limit | Value |
|---|---|---|
| route violations | at most 0 | 0 |
| setup slack, slow | at least 0 ns | 0.000 ns |
| hold slack, slow | at least 0 ns | 0.127 ns |
| setup slack, fast | at least 0 ns | 0.000 ns |
| hold slack, fast | at least 0 ns | 0.329 ns |

These come from the CI run of 4a846f3 (the run of 8b5a396 and a `signoff sim` run of the flow bench before them gave the same), on the sequencer with its compute gate built from a latch with reset (design note Compute clock unknown after reset). The worst setup path at both corners runs from op[1] into that latch, which is transparent while the clock is low. op may arrive 10 ns after the rising edge, when the latch opens, so OpenSTA lets it borrow 0.111 ns (slow) or 0.042 ns (fast) of the up to 9.97 ns it may borrow, and reports the path with zero slack. The next worst setup slack at the slow corner is 0.297 ns. With the kit's clock gate in its place, the flow had given 0.449 and 0.481 ns of setup slack and 0.185 and 0.358 ns of hold slack. The bench took 47 s of wall time and 57 s of CPU (`/usr/bin/time`) with NUM_CORES at 2, on the RTL before the change.

## Requirements

ngspice, xschem, Magic (which draws the column), Netgen and KLayout (which signoff's LVS and DRC use), Yosys with read_slang, the IHP SG13G2 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow) with OpenROAD for the flow bench, Icarus Verilog 13 for the reset test, Python 3 with pytest (and matplotlib and KLayout's Python module for `make plots`), and `signoff`. Where ngspice, xschem, Magic, KLayout, Yosys, make or Python 3 is missing, `.ci/run` installs it from Debian's packages (Netgen as netgen-lvs), and it installs pytest from PyPI. On this machine Magic, Netgen, KLayout and Icarus Verilog 13 are builds on the PATH, not Debian's packages, and the Debian installs were not tried here. Where iverilog is missing, `.ci/run` installs Debian's iverilog, which is Icarus 12; it leaves the kit models' delayed timing-check signals undriven, so the reset bench refuses it and fails. OpenROAD and OpenROAD-flow-scripts are not Debian packages and `.ci/run` does not install them, so without them the flow bench fails. Debian's Yosys package does not carry read_slang, which the sequencer's synthesis script uses, so such a machine still needs a Yosys build with the slang frontend, as installed here.
