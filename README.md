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

Every figure below comes from the schematic (junction areas given, wire loads estimated). The column is not drawn yet in that run, so no figure of it comes from an extracted column, except the model_access_time and logic rows, which come from later runs named in their lines. Unless a line says otherwise, every figure comes from the whole run of `.ci/run` on a clean clone of commit 68f94b4 on 2026-12-21 (`signoff run signoff/novrix.toml`), which ended SIGNOFF OPEN with 31 of 40 items passed. Every failure of that run is listed in `signoff/pending`. The commits after 68f94b4 change documents, the trim plot (redrawn from that run), `signoff/pending` (the ci_cpu_budget row removed after that run, the energy and drawn_column rows restated), one helper of the macro bench's tests, and add the first drawn cells with `make layout`, which CI does not run. They were not run whole, and none of them changes a bench, a netlist, a cell, a configuration in signoff/ or .ci/run. On a clean clone of 2810a5d `make all`, `make test`, `make layout` and `signoff run layout/cells.toml --only drc,lvs` passed. `make test`, `make layout` and the layout checks passed again on 6ec5770, whose two commits before it change only the layout script's constants and where the column's LVS netlist comes from.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical | 0 bits | 0 | tt | met on the schematic |
| function_every_corner | 0 bits | 0 | every corner | met on the schematic |
| xor_100mhz_typical | 0 bits | 0 | tt, macro_schematic | met on the schematic with wire loads |
| xor_50mhz_trimmed | 0 bits | 0 | every corner | met on the schematic; the extracted column is still to come |
| bitline_at_wordline_b | +-120 mV | -60.9 mV | sf_cold (code 4) | met on the schematic column |
| storage_disturbance | 300 mV | 227.7 mV | ff_hot, sample 30 of 30 | met on the schematic column |
| storage_flips | 0 cells | 0 | 30 samples at ss_cold and ff_hot | met on the schematic column |
| energy_per_cycle | 4 pJ | 4.55 pJ | tt, macro_schematic | open |
| standby_leakage | 1 uA | 0.778 uA | ff_hot | met on the schematic, on a settled array source and array supply (vssa 188.5 mV); the wake XOR and all 256 cells were right |
| model_access_time | +-15% | -8.06% | tt (-5.89 to -7.80% at the other corners) | met by the model against the extracted column, in `signoff sim` runs of 1e9e43a, one corner each (doc/model.md) |
| xor_100mhz_every_corner (stretch) | 0 bits | 0 | every corner | met on the schematic |
| energy_stretch (stretch) | 2.5 pJ | 4.55 pJ | tt | missed |

The macro_schematic bench runs at tt, in one transient, the macro bench's 50 MHz sequence and then four XORs and a read at 100 MHz, and reads each block's energy from its own supply meter. The worst XOR cycle took 4.55 pJ: bitlines and array 0.91, column periphery 0.66, rows with the delay line 2.11, sequencer 0.62 and bias 0.24 pJ. The mean of the four 50 MHz XOR cycles was 4.17 pJ, and the 100 MHz XOR cycles took 4.15 to 4.40 pJ. The design note "Energy per XOR cycle over 4 pJ" splits the rows and the column periphery further and gives nine attempts.

The macro bench printed these trim codes and bitline levels as word line B rose in the first XOR of the whole macro: tt code 2, +14.7 mV; ss_cold code 3, +47.7 mV; ff_hot code 3, -38.3 mV; sf_cold code 4, -38.0 mV; fs_hot code 2, -6.0 mV. They moved by up to 6.6 mV (fs_hot) from the run of e0cc024, whose whole-macro decks ran at reltol=1e-4.

The project's own rows, from the budgets of the plan, all from the same run:

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| sense pair, 0.6 VDD split switches and 0.3 VDD holds | 0 wrong bits | 0 | ss_cold, sf_cold, ff_hot and fs_hot, and 30 samples at ss_cold, sf_cold and ff_hot |
| sense hold margin, 0.3 VDD split, over 30 samples | at least 0 mV | 167.0 mV | ff_hot, sample 7 |
| latch history, four in-place XORs with alternating results, dout checked 1 ns after the next edge | 0 wrong bits | 0 | every corner |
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

The logic row (logic.failures, at most 0) was met with 891 checks in a `signoff sim` run of the logic bench on 1e9e43a, outside the CI run above. The real-number model, its parameter script and both benches are described in doc/model.md.

The planted fault (the sense pair gated by its own bitlines, tests/faults/sense_on_own_bitlines.patch) made the sense row fail at all four of its corners, and the faults check passed.

The dout capture lines close 1.28 to 1.68 ns after se falls over the five corners, and a latch takes 17 to 30 fJ a cycle at tt instead of 37 to 49 fJ, from copies of the history bench run by hand on the netlist of e0cc024 before the sense devices were lengthened. Outside CI, on commit 536300d, the standby deck ran once at every corner. It woke and ran its XOR right at all five, and gave 0.014 uA at tt, 0.0054 uA at sf_cold, 0.0006 uA at ss_cold and, with 4 us of sleep before its readings, 0.292 uA at fs_hot (datasheet, Standby and wake). `make sequences` ran two seeded random sequences of eight cycles on the macro deck at every corner, with no wrong bit and no stop (design note Whole-macro transient stops). Outside CI, each block's shortest bench was also run once at four crossings of process, supply, temperature and passives, on the netlist before the array supply was added. Two delay-line rows missed at ff, 1.08 V and 125 C (trim span 2.58, precharge window 0.589 ns), and every other row held (design note "Corner crossings").

## Layout

The column's layout is drawn by one Magic Tcl script, layout/novrix_column.tcl, which `make layout` runs into build/layout. It draws every leaf cell of the column and assembles the column from them: the 16-cell array at the top, then the precharge cell, the sense pair, the latch and the write driver, on one vertical axis. None of it is in CI yet. Every cell passed the kit's KLayout DRC with zero errors and matched its schematic in LVS (`signoff run layout/cells.toml --only drc,lvs`, run on commit 6b42cfd). The array is matched against a 16-cell netlist in layout/, and the column against the product's column netlist without its two estimated bitline wire capacitors, which signoff refuses in LVS as ideal elements (`make layout` writes that copy into build/layout).

| Cell | Size (um) | Devices | Notes |
|---|---|---|---|
| novrix_column | 4.00 by 124.72, 498.9 um2 | 177 | bitlines continuous on metal2 with mirrored jogs; vdda and vdd on metal3, vss and vssa on metal4 |
| novrix_bitcell | 2.76 by 4.10 at the pitch | 6 | halves mirrored about the cell's axis, bl and blb on metal2, rails shared by mirrored neighbours |
| novrix_bitcell_array | 2.76 by 65.6 | 96 | vdda, vdd and vssa come in pieces that the column straps |
| novrix_precharge | 4.00 by 14.50 | 5 | bitline pull-ups mirrored under one pre_n gate; the 0.15/10 um diode runs up the axis and sets the height |
| novrix_sense | 4.00 by 10.94 | 10 | the firing and enable PMOS of each side side by side and mirrored; the crossed gates run on metal2 and metal3 |
| novrix_latch | 4.00 by 18.56 | 42 | AND and NOR latches mirrored about the axis; a metal2 band left free for the bitlines to pass |
| novrix_write_driver | 4.00 by 14.30 | 24 | bitline pull-downs and their gate drivers mirrored; supply rails joined on metal4 inside the cell |

The bitlines run at 2.24 um apart through the array, the precharge cell and the write driver, and jog symmetrically to 1.66 um apart through the sense pair and the latch. Magic's capacitance extraction of the column (`signoff run layout/cells.toml --only pex`, same commit) gives 24.9 fF on bl and 25.5 fF on blb, coupling included, against the 8 fF of wire that the schematic estimates, and 195 fF of wiring in the whole column. These are layout figures only: no bench has run on the extracted column yet. The column's analog configuration in signoff/, the extracted column in the benches and the layout fault are not done (signoff/pending, drawn_column and column_configuration). doc/layout_novrix_bitcell.png and doc/layout_novrix_sense.png are drawn from the build by doc/plots/layout_plot.py (`make plots`).

![bitcell](doc/layout_novrix_bitcell.png)

## Simulation time

The whole run of `.ci/run` on a clean clone of 68f94b4 took 17.5 minutes of wall time on 8 cores (`nproc` 8) and 135 CPU-minutes (8,087 s user and 25 s system, from `time`), with no other simulation on the machine. On a 2-core machine that is about 68 minutes of simulation, within the 150 CPU-minutes that the budget allows before the column's extraction lands. The run of e0cc024 had taken 259 CPU-minutes.

The cuts, none of which drops a row, corner or sample:

- The whole-macro decks run at reltol=1e-3 with chgtol=1e-15 instead of reltol=1e-4 (design note Whole-macro transient stops), about 40% less CPU. No bit changed, the bitline at word line B moved by up to 7.1 mV (macro_100 at fs_hot) and no energy by more than 0.01 pJ.
- The macro decks preload each cell by .ic on its high node only, which cut their operating point to less than half.
- The trim search starts at the corner's likely code where it knows the corner, walks by the sign of the error, ends its transients at 3.9 ns and sets the trim pins by `alter`, so a code no longer reloads the deck. The disturbance transient ends at 4.8 ns.
- The delay-line bench runs codes 0 to 6 as a single read cycle each and only code 7 through the whole sequence.
- The sleep switch bench steps at most 0.5 ns instead of 20 ps through its 5.3 us.

The standby deck grew from about 150 to 260 s, because it now steps at most 1 ns so that its wake finishes after any length of sleep.

### CPU by bench

After the CI run each bench was run once more alone with `signoff sim` on a clone of the same commit, timed by the operating system (`/usr/bin/time`, user and system time of the bench and every ngspice run under it), with up to eight ngspice runs sharing the 8 cores. Together they took 124 CPU-minutes, against 135 for the whole CI run, which also builds, runs the tests and the planted fault. The column before gives the same measurement on the netlist of e0cc024.

| Bench | Runs | CPU (min) | Share | Before (min) |
|---|---|---|---|---|
| macro | 5 | 44.9 | 36% | 78.3 |
| macro_100 | 5 | 31.1 | 25% | 57.0 |
| disturb | 60 | 16.8 | 14% | 41.9 |
| macro_schematic | 1 | 14.1 | 11% | 25.3 |
| delay_line | 5 | 4.4 | 4% | 16.0 |
| standby | 1 | 4.3 | 3% | 4.2 |
| sense | 94 | 3.1 | 3% | 4.9 |
| history | 5 | 2.6 | 2% | 3.4 |
| trim | 5 | 0.9 | 1% | 2.0 |
| decoder | 5 | 0.8 | 1% | 1.1 |
| write_trip | 93 | 0.6 | | 0.9 |
| wordline_driver | 5 | 0.3 | | 0.4 |
| sleep_switch | 5 | 0.2 | | 6.8 |

The logic and model benches came later and were timed the same way on 1e9e43a, one `signoff sim` each with `-j 1`. The logic bench took 0.95 CPU-minutes (56.3 s user, 0.6 s system) and the model bench 1.0 to 1.2 CPU-minutes a corner (59.5 to 70.4 s user), 5.4 CPU-minutes over the five corners. Each simulates its parameters in two decks, about 45 s of it in the timing deck, and the model bench then runs one column deck on transistors.

The macro decks are 86 of the 124 minutes, and nearly all of it is the evaluation of the PSP devices in the transient. A 0.5 ns maximum step in a copy of the macro deck at tt saved only 3% of its Newton iterations, so the step stays at 0.25 ns. `make sequences`, outside CI, takes about 80 CPU-minutes.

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

`.ci/run` builds everything, runs the tests and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. Its last whole run is described under Simulation time.

## Requirements

ngspice, xschem, Yosys with read_slang, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with pytest (and matplotlib for `make plots`), and `signoff`. Where ngspice, xschem, Yosys, make or Python 3 is missing, `.ci/run` installs it from Debian's packages, and it installs pytest from PyPI. Debian's Yosys package does not carry read_slang, which the sequencer's synthesis script uses, so such a machine still needs a Yosys build with the slang frontend, as installed here.
