# Novrix

Novrix is a 16-word by 16-bit compute SRAM macro on IHP SG13G2, built from sg13_lv devices for 1.08 to 1.32 V and -40 to 125 C. In one 50 MHz cycle it XORs two stored rows into a third, for the XOR steps of a ChaCha20 quarter round. It also writes a row from din and reads a row to dout.

Compute opens word line A for a pulse T, closes it, and opens word line B for an equal pulse. T is set by a current-starved delay line and a 3-bit trim so that a bitline falls to about half the supply under one pulse. BL then stays high only when both cells hold 1, and BLB only when both hold 0. Each side of the sense pair is a PMOS gated by the opposite bitline and fed from its own bitline, so it fires only when its own line stands a threshold above the other. It sets an AND or a NOR latch, both of which are cleared at the start of every compute, and the write driver stores their NOR, which is the XOR, into row D on the clock's low phase.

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

Every figure below comes from the schematic (junction areas given, wire loads estimated). The column is not drawn yet, so no figure comes from an extracted column, and the model does not exist yet. Unless a line says otherwise, every figure comes from the whole run of `.ci/run` on a clean clone of commit 231fc07 on 2026-12-21 (`signoff run signoff/novrix.toml`), which ended SIGNOFF OPEN. Every failure of that run is listed in `signoff/pending`. The whole run of the next commit, dda5be7, which changed documents, the reasons in `signoff/pending`, the missing-tool branch of `.ci/run` and a rusage line in the macro bench's trim deck, gave the same table of rows and also ended SIGNOFF OPEN. A later commit, b7ea0c2, moved the trim search's sign-change stop into its existing step branches with the same codes tried; it passed the tests, including the trim-search stand-ins, and was not run whole.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical | 0 bits | 0 | tt | met on the schematic |
| function_every_corner | 0 bits | 0 | every corner | met on the schematic |
| xor_100mhz_typical | 0 bits | 0 | tt | met on the schematic |
| xor_50mhz_trimmed | 0 bits | 0 | every corner | met on the schematic; the extracted column is still to come |
| bitline_at_wordline_b | +-120 mV | -52.9 mV | ff_hot (code 3) | met on the schematic column |
| storage_disturbance | 300 mV | 230.5 mV | ff_hot, sample 10 of 30 | met on the schematic column |
| storage_flips | 0 cells | 0 | 30 samples at ss_cold and ff_hot | met on the schematic column |
| energy_per_cycle | 4 pJ | 4.77 pJ | tt | open |
| standby_leakage | 1 uA | 0.786 uA | ff_hot | met on the schematic, on a settled array source and array supply (vssa 188.5 mV); the wake XOR and all 256 cells were right |
| model_access_time | +-15% | none | | open: no model |
| xor_100mhz_every_corner (stretch) | 0 bits | 0 at four corners | tt, ss_cold, ff_hot, fs_hot | not measured at sf_cold, where ngspice stopped with 'timestep too small' at 2.4 ns, 0.4 ns after the reset released |

The macro bench reads each block's energy from its own supply meter. At tt the worst XOR cycle took 4.77 pJ: bitlines and array 0.89, column periphery 0.99, rows with the delay line 2.01, sequencer 0.64 and bias 0.24 pJ. The mean of the four XOR cycles was 4.43 pJ. The design note "Energy per XOR cycle over 4 pJ" splits the rows and the column periphery further and gives eight attempts.

The macro bench printed these trim codes and bitline levels as word line B rose in the first XOR of the whole macro: tt code 2, +35.7 mV; ss_cold code 3, +51.5 mV; ff_hot code 3, -19.9 mV; sf_cold code 4, -25.1 mV; fs_hot code 2, -14.0 mV.

The project's own rows, from the budgets of the plan, all from the same run:

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| sense pair, 0.6 VDD split switches and 0.3 VDD holds | 0 wrong bits | 0 | ss_cold, sf_cold, ff_hot and fs_hot |
| latch history, four in-place XORs with alternating results, dout checked 1 ns after the next edge | 0 wrong bits | 0 | every corner |
| bitcell write trip below half the supply | at least 220 mV | 288.7 mV nominal, 248.7 mV over 30 samples, 230.7 mV mean less 3 sigma | fs_hot |
| bitcell write trip | at least 60 mV | 145.2 mV nominal, 89.2 mV over 30 samples, 76.7 mV mean less 3 sigma | sf_cold |
| decoder outputs | 0 wrong | 0 | every corner |
| word-line pulses A against B | at most 5% | 0.0007% | fs_hot |
| array source in sleep, 0.5 uA stand-in load | 200 to 350 mV | 327 mV | tt |
| sleep clamps | 0 wrong | 0 | every corner |
| delay line trim span | at least 2.8 | 2.85 | fs_hot |
| delay line pulse B against pulse A | at most 5% | 1.25% | sf_cold |
| precharge at the columns to word line A | at least 0.6 ns | 0.623 ns | ff_hot |
| write enable off to precharge on, at the columns | at least 0.1 ns | 0.218 ns | ff_hot |
| precharge off to write enable on, at the columns | at least 0.1 ns | 0.211 ns | ff_hot |
| precharge back on after a read | at most 0.1 V on pre_n | 0.00002 V | ff_hot |
| sense window | at most 0.4 ns | 0.392 ns | ss_cold |
| end of sense at code 7 | at most 4 ns | 3.98 ns | ss_cold |

The planted fault (the sense pair gated by its own bitlines, tests/faults/sense_on_own_bitlines.patch) made the sense row fail at all four of its corners, and the faults check passed.

Outside CI, each block's shortest bench was run once at four crossings of process, supply, temperature and passives, on the netlist before the array supply was added. Two delay-line rows missed at ff, 1.08 V and 125 C (trim span 2.58, precharge window 0.589 ns), and every other row held (design note "Corner crossings"). The sense bench over 30 mismatch samples at ss_cold and at ff_hot gave 0 wrong bits before the dout hold was added to the latch, and has not been rerun since.

## Simulation time

The whole run of `.ci/run` on a clean clone of 231fc07 took 38.0 minutes of wall time on 8 cores and 265 CPU-minutes of user time (15,913 s, from `time`), with no other simulation on the machine. The run of dda5be7 took 40.6 minutes and 284 CPU-minutes (17,067 s). Both are more than the 200 CPU-minutes that a 2-core machine allows in 120 minutes (signoff/pending, ci_cpu_budget). The run of bfa6d4b had taken 232 CPU-minutes. Since then the trim search stops where the bitline error changes sign and the column decks solve with KLU, which took 27% off the CPU time of a disturbance sample in a side-by-side run, but the macro decks now step at most 0.25 ns, and their operating points took 150 to 490 s of ngspice analysis time each, about 52 CPU-minutes over the ten decks, against about 126 s at tt in the run of bfa6d4b, before the per-column array supply was added. The cause of that growth is not traced.

The table gives the elapsed time that ngspice printed for each bench in that run, summed over corners and samples. ngspice's analysis time is lost when a deck resets its circuit (the trim searches), so the table uses elapsed time, and up to eight runs shared the cores. The macro benches' own trim searches are not included.

| Bench | Runs | ngspice elapsed, all runs (min) | Longest run (min) |
|---|---|---|---|
| macro | 5 | 78.3 | 18.4 |
| macro_100 | 5 | 55.0 | 16.7 |
| disturb | 60 | 64.1 | 1.5 |
| delay_line | 5 | 35.8 | 7.8 |
| sleep_switch | 5 | 10.0 | 2.1 |
| history | 5 | 7.0 | 1.5 |
| standby | 1 | 3.6 | 3.6 |
| trim | 5 | 3.4 | 0.9 |
| decoder | 5 | 2.3 | 0.5 |
| write_trip | 93 | 1.2 | under 0.1 |
| wordline_driver | 5 | 0.8 | 0.2 |
| sense | 4 | 0.3 | 0.1 |

## Use

`signoff` is a tool the project needs; read `signoff help`. Only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failure is on the list in `signoff/pending`.

Run the macro bench at the typical corner:

```
make all && signoff sim signoff/novrix.toml macro --corner tt
```

Run the tests:

```
make test
```

The standby deck is generated: `make decks` writes benches/standby.sp from benches/standby_deck.py, and a test checks that the committed deck matches. `make crossings` runs the blocks' shortest benches at the four crossing corners, which CI does not run.

`.ci/run` builds everything, runs the tests and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. Its last whole run is described under Simulation time.

## Requirements

ngspice, xschem, Yosys with read_slang, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with pytest (and matplotlib for `make plots`), and `signoff`. Where ngspice, xschem, Yosys, make or Python 3 is missing, `.ci/run` installs it from Debian's packages, and it installs pytest from PyPI. Debian's Yosys package does not carry read_slang, which the sequencer's synthesis script uses, so such a machine still needs a Yosys build with the slang frontend, as installed here.
