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

Every figure below comes from the schematic (junction areas given, wire loads estimated). The column is not drawn yet, so no figure comes from an extracted column, and the model does not exist yet. Every figure comes from one whole run of `.ci/run` on a clean clone on 2026-12-21 (`signoff run signoff/novrix.toml`, SIGNOFF OPEN), unless it says otherwise. Rows still open are listed in `signoff/pending` with their reasons.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical | 0 bits | 0 | tt | met on the schematic |
| function_every_corner | 0 bits | 0 | every corner | met on the schematic |
| xor_100mhz_typical | 0 bits | 0 | tt | met on the schematic |
| xor_50mhz_trimmed | 0 bits | 0 | every corner | met on the schematic column; the extracted column is still to come |
| bitline_at_wordline_b | +-120 mV | -55.8 mV | ff_hot (code 3) | met on the schematic column |
| storage_disturbance | 300 mV | 224 mV | ff_hot, 30 samples | met on the schematic column |
| storage_flips | 0 cells | 0 | ss_cold and ff_hot, 60 samples | met on the schematic column |
| energy_per_cycle | 4 pJ | 5.49 pJ | tt | open, not yet split by block |
| standby_leakage | 1 uA | 0.976 uA | ff_hot | met on the schematic, but on an array source that has not settled (42 mV); the wake with write on the op pins left all 256 cells intact and read row 5 back with 0 errors |
| model_access_time | +-15% | none | | open: no model |
| xor_100mhz_every_corner (stretch) | 0 bits | 0 | every corner | met on the schematic |

The macro bench printed these trim codes and bitline levels as word line B rose in the first XOR of the whole macro: tt code 2, +30 mV; ss_cold code 3, +69 mV; ff_hot code 3, -40 mV; sf_cold code 3, +81 mV; fs_hot code 2, +0.2 mV. The column deck of the trim row gives the figures in the datasheet.

The project's own rows, from the budgets of the plan, all from the same run:

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| sense pair, 0.6 VDD split switches and 0.3 VDD holds | 0 wrong bits | 0 | ss_cold, sf_cold, ff_hot and fs_hot |
| latch history, four in-place XORs with alternating results | 0 wrong bits | 0 | every corner |
| bitcell write trip below half the supply | at least 220 mV | 295 mV | fs_hot |
| bitcell write trip | at least 60 mV | 141 mV | sf_cold |
| decoder outputs | 0 wrong | 0 | every corner |
| word-line pulses A against B | at most 5% | 0.0007% | fs_hot |
| array source in sleep | 200 to 350 mV | 327 mV | tt |
| sleep clamps | 0 wrong | 0 | every corner |
| delay line trim span | at least 2.8 | 2.85 | fs_hot |
| delay line pulse B against pulse A | at most 5% | 1.0% | sf_cold |
| precharge window | at least 0.6 ns | 0.645 ns | ff_hot |
| release window | at least 0.1 ns | 0.256 ns | ff_hot |
| sense window | at most 0.4 ns | 0.379 ns | ss_cold |
| end of sense at code 7 | at most 4 ns | 3.59 ns | ss_cold |

Outside CI, `signoff sim signoff/novrix.toml sense --samples 30` at ss_cold and at ff_hot gave 0 wrong bits over 30 mismatch samples each. The thinnest case is the 0.3 VDD hold at ff_hot, where the sense output rose to 0.60 to 0.67 V and the latch held.

## Simulation time

The whole run of `.ci/run` on a clean clone took 2,267 s of wall time on 8 cores and 287.5 CPU-minutes (user time of the run, from `time`). That is more than the 200 CPU-minutes that a 2-core machine allows in 120 minutes, so the run would not land there yet (signoff/pending, ci_cpu_budget). The table gives the time that ngspice reported for each bench in that run, summed over corners and samples. ngspice's analysis time is lost when a deck resets its circuit (the trim searches), so the table uses the elapsed time that ngspice prints for every run. Up to eight runs shared the 8 cores, so the elapsed time overstates the CPU time. Run alone with `signoff sim`, the macro bench used 18.5 to 20.3 CPU-minutes a corner (user time), macro_100 9.1 at tt and standby 5.9.

| Bench | Runs | ngspice elapsed, all runs (min) | Longest run (min) |
|---|---|---|---|
| macro | 10 decks | 154.6 | 16.8 |
| disturb | 60 | 106.5 | 3.0 |
| macro_100 | 5 decks | 48.3 | 14.7 |
| delay_line | 5 | 14.5 | 3.1 |
| trim | 5 | 9.6 | 2.7 |
| sleep_switch | 5 | 8.5 | 1.9 |
| history | 5 | 5.7 | 1.3 |
| standby | 1 | 5.7 | 5.7 |
| decoder | 5 | 1.6 | 0.4 |
| wordline_driver | 5 | 0.7 | 0.1 |
| sense | 4 | 0.2 | 0.1 |
| write_trip | 3 | under 0.1 | under 0.1 |

The trim searches that open the macro and macro_100 benches are not in the table, because their logs carry no time.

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

`.ci/run` builds everything, runs the tests and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. Its last whole run is described under Simulation time.

## Requirements

ngspice, xschem, Yosys with read_slang, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with pytest (and matplotlib for `make plots`), and `signoff`.
