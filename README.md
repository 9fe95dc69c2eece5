# Novrix

Novrix is a 16-word by 16-bit compute SRAM macro on IHP SG13G2, built from sg13_lv devices for 1.08 to 1.32 V and -40 to 125 C. In one 50 MHz cycle it XORs two stored rows into a third, for the XOR steps of a ChaCha20 quarter round. It also writes a row from din and reads a row to dout.

Compute opens word line A for a pulse T, closes it, and opens word line B for an equal pulse. T is set by a current-starved delay line and a 3-bit trim so that a bitline falls to about half the supply under one pulse. BL then stays high only when both cells hold 1, and BLB only when both hold 0. A sense pair whose skewed inverters are referenced to the opposite bitline latches AND and NOR, and the write driver stores their NOR, which is the XOR, into row D on the clock's low phase.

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

Figures below come from `signoff run signoff/novrix.toml`; each names its source. The column is not drawn yet, so every figure comes from the schematic with junction areas and estimated wire loads.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| function_typical | 0 bits | see run | tt | schematic macro |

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

`.ci/run` builds everything, runs the tests and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Requirements

ngspice, xschem, Yosys with read_slang, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with pytest, and `signoff`.
