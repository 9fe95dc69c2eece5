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

Every figure below comes from the schematic (junction areas given, wire loads estimated). The column is not drawn yet, so no figure comes from an extracted column, and the model does not exist yet. Figures marked CI come from one whole run of `.ci/run` on a clean clone on 2026-12-20 (`signoff run signoff/novrix.toml`); the macro and standby figures at tt and ff_hot come from `signoff sim signoff/novrix.toml macro --corner tt` and `signoff sim signoff/novrix.toml standby`, because the first whole run's one-deck macro bench ran past its 60-minute limit at tt and ff_hot and its standby deck past 40 minutes. The macro bench now runs its sequence as two decks side by side. Rows still open are listed in `signoff/pending` with their reasons.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical | 0 bits | 25 bits | tt, sim run | open: every XOR that directly follows an XOR misses AND or NOR bits (8 and 4 bits, and the cells they wrote); writes, reads and the XORs after a write or a read are right. One of the 25 was a word line counted open in the idle cycle by a window that began at the edge, while the previous write-back was still closing; the window now covers the idle cycle's low phase only |
| function_every_corner | 0 bits | 88 bits | ss_cold, CI | open: cold sense |
| xor_100mhz_typical | 0 bits | 40 bits | tt, CI, with an idle cycle ahead of the XORs | open: thin sense margin |
| xor_50mhz_trimmed | 0 bits | 64 bits | ss_cold, CI | open: schematic column, cold sense |
| bitline_at_wordline_b | +-120 mV | 38 mV | ff_hot and sf_cold, CI | met on the schematic column |
| storage_disturbance | 300 mV | 221 mV | ff_hot, 30 samples, CI | met on the schematic column |
| storage_flips | 0 cells | 0 | ss_cold and ff_hot, 60 samples, CI | met on the schematic column |
| energy_per_cycle | 4 pJ | 4.86 pJ | tt, sim run | open: delay line 1.5 pJ |
| standby_leakage | 1 uA | 0.917 uA | ff_hot, sim run | met on the schematic; wake with write on the op pins left all 256 cells intact and read row 5 back with 0 errors |
| model_access_time | +-15% | none | | open: no model |

The project's own rows, from the budgets of the plan, all from the CI run:

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| bitcell write trip below half the supply | at least 220 mV | 295 mV | fs_hot |
| bitcell write trip | at least 60 mV | 141 mV | sf_cold |
| sense pair, 0.6 VDD split switches and 0.3 VDD holds | 0 wrong bits | 2 bits | ss_cold and sf_cold (open) |
| decoder outputs | 0 wrong | 0 | every corner |
| word-line pulses A against B | at most 5% | 0.0007% | fs_hot |
| array source in sleep | 200 to 350 mV | 225 mV | ff_hot |
| delay line trim span | at least 2.8 | 2.87 | fs_hot |
| delay line pulse B against pulse A | at most 5% | 0.75% | fs_hot |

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

`.ci/run` builds everything, runs the tests and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. Its one whole run on a clean clone took 4,353 s on 8 cores and ended in SIGNOFF FAIL, because the macro bench then ran one deck and timed out at tt and ff_hot, the standby deck timed out, and the pending list did not yet name every open row. The bench, the time limits and the pending list were changed after that run and the whole run was not repeated. Its time on 2 cores has not been measured.

## Requirements

ngspice, xschem, Yosys with read_slang, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with pytest, and `signoff`.
