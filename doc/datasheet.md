# Novrix datasheet

Novrix is a 16-word by 16-bit SRAM macro that computes the XOR of two stored rows and writes it into a third row in one clock cycle. It also writes a row from din and reads a row to dout. It is built from sg13_lv devices of IHP SG13G2 and runs from one supply of 1.08 to 1.32 V between -40 and 125 C.

## Operation

Every input is sampled on the rising edge of clk. The operation on op selects what the cycle does.

| op | Operation | Rows | dout after the cycle |
|---|---|---|---|
| 0 | idle | none, bitlines held in precharge | unchanged |
| 1 | write | din into addr_d | unchanged |
| 2 | read | addr_a | the stored row |
| 3 | XOR | addr_a XOR addr_b into addr_d | the XOR result |

addr_d may equal addr_a or addr_b, so the XOR steps of a quarter round can run in place.

A compute cycle (read or XOR) runs its windows from the rising edge while clk is high. Precharge restores both bitlines, word line A opens for a pulse T, and after a gap word line B opens for an equal pulse. A bitline stays high only when both cells hold 1 (BL) or both hold 0 (BLB). Both latches are cleared in the precharge window, the sense pair then sets the AND or the NOR latch, precharge comes back, and on the low phase of clk the write driver pulls one bitline of each column low while word line D is open. A read is a compute with row B equal to row A, and it has no write-back.

The windows come from a current-starved delay line biased by ibias. The table gives its schematic figures, from `benches/delay_line.sp` in the CI run of 2026-12-21 (`signoff run signoff/novrix.toml`). End of sense is at code 7. Each window reaches the cells one word-line driver delay later (about 245 ps at tt), through the word-line drivers for word lines and through replicas of them for sense, precharge and write-back.

| Window | tt | ss_cold | ff_hot |
|---|---|---|---|
| Word line A after the rising edge (ns) | 1.07 | 1.40 | 0.90 |
| Precharge (ns) | 0.73 | 0.88 | 0.65 |
| Gap between the pulses (ns) | 0.17 | 0.26 | 0.12 |
| Sense enable (ns) | 0.29 | 0.38 | 0.22 |
| End of sense (ns) | 2.57 | 3.59 | 1.99 |

The latch clear runs from the compute edge until the delay line's first stage closes the precharge window, two gate delays before word line A opens. No bench measures its width yet.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | clock, inputs sampled on its rising edge |
| rst_n | input | 1 | asynchronous reset of the sequencer, active low; also holds the word lines low |
| op | input | 2 | 0 idle, 1 write, 2 read, 3 XOR |
| addr_a, addr_b, addr_d | input | 4 each | operand rows and destination row |
| din | input | 16 | write data |
| dout | output | 16 | stored row after a read, XOR result after a compute, low in sleep and reset |
| trim | input | 3 | delay code, static |
| sleep | input | 1 | standby |
| ibias | input | 1 | 10 uA into the pin |
| vdd, vss | supply | 1 each | 1.08 to 1.32 V |

Inputs must be held for at least 0.5 ns after the rising edge, because the address and data registers are clocked through clock gates.

## Trim

T follows the code geometrically, in steps of 12% at the low codes to 20% at the high codes. Code 3 is the reset code of an untrimmed part. The trim bench finds the code that puts the discharged bitline nearest half the supply as word line B rises. Pulse widths are from the same CI run.

| Code | T at tt (ns) | T at ss_cold (ns) | T at ff_hot (ns) |
|---|---|---|---|
| 0 | 0.176 | 0.256 | 0.123 |
| 3 | 0.256 | 0.370 | 0.177 |
| 7 | 0.501 | 0.746 | 0.356 |

The trim bench chose these codes in the same run, on the schematic column. The plot (doc/trim.png, made by `make plots` with doc/plots/trim_plot.py from that run's logs) shows T against code for the delay line alone and the bitline error for each code that the search tried.

![trim](trim.png)

| Corner | Code | Bitline at word line B less 0.5 VDD, trimmed (mV) | At code 3 (mV) |
|---|---|---|---|
| tt | 2 | -15 | -126 |
| ss_cold | 3 | 9 | 9 |
| ff_hot | 3 | -56 | -56 |
| sf_cold | 3 | 40 | 40 |
| fs_hot | 2 | -31 | -149 |

## Standby

The host stops the clock low, asserts sleep and switches ibias off. The sleep switch then turns off a PMOS header over the sequencer, decoders, word-line drivers, delay line and column periphery, and the array footer turns off so that the array's source rises until a long-channel clamp holds it, at about 0.3 V for 0.5 uA of array leakage (sleep switch bench). In the whole macro at ff_hot the standby deck measures 0.976 uA in sleep, with the array source still at 42 mV on its way to that level (CI run of 2026-12-21, schematic), so the settled figure is not yet known. Clamps on the always-on supply hold every word line low, precharge on and dout low. To wake, the host drives rst_n low, turns ibias on, releases sleep, releases rst_n once the periphery supply is up, and gives two idle cycles before the next operation.

## Design figures

Figures of the macro rows are kept in the README's results table, each with the run that made it. Area is not reported yet, because no block is drawn.
