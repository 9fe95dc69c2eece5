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

A compute cycle (read or XOR) runs its windows from the rising edge while clk is high. Precharge restores both bitlines, word line A opens for a pulse T, and after a gap word line B opens for an equal pulse. A bitline stays high only when both cells hold 1 (BL) or both hold 0 (BLB). Both latches are cleared in the precharge window, the sense pair then sets the AND or the NOR latch, and precharge comes back. On the low phase of clk precharge turns off, the columns' write enable follows one driver delay later, and word line D opens one driver delay after that, while the write driver pulls one bitline of each column low. At the next rising edge the write enable falls first, and precharge and word line D follow it. A read is a compute with row B equal to row A, and it has no write-back.

dout is taken from the latches once they have settled after sense, and holds through idle and write cycles until the next compute's sense. One generator in the rows closes the latches' dout capture 1.3 to 1.7 ns after sense enable falls (history testbench, schematic, all five corners), and the pass gate's PMOS always shuts after its NMOS. It is not defined from power-up or wake until the end of the first read or XOR.

The windows come from a current-starved delay line biased by ibias. The table gives its schematic figures, from the delay-line bench in the CI run of commit 68f94b4 on 2026-12-21 (`signoff run signoff/novrix.toml`). The bench drives the replica drivers and the 16 columns' loads, and takes precharge at the columns. End of sense is at code 7. Each window reaches the cells one word-line driver delay later (about 245 ps at tt), through the word-line drivers for word lines and through replicas of them for sense, precharge and write-back.

| Window | tt | ss_cold | ff_hot |
|---|---|---|---|
| Word line A after the rising edge (ns) | 1.13 | 1.47 | 0.96 |
| Precharge, at the columns, to word line A at the cells (ns) | 0.67 | 0.76 | 0.62 |
| Gap between the pulses (ns) | 0.17 | 0.26 | 0.12 |
| Sense enable (ns) | 0.30 | 0.39 | 0.23 |
| End of sense (ns) | 2.82 | 3.98 | 2.19 |
| Write enable off to precharge on, at the columns (ns) | 0.30 | 0.48 | 0.22 |
| Precharge off to write enable on, at the columns (ns) | 0.29 | 0.46 | 0.21 |

The latch clear runs from the compute edge until the delay line's first stage closes the precharge window, two gate delays before word line A opens. No bench measures its width yet.

The plot shows the bitline pairs of two extracted columns through one XOR at tt, with every control from an ideal source at the delay line's tt timing and the pulse that puts the bitline at half the supply as word line B rises (column bench, 0.391 ns; doc/plots/bitline_plot.py, from a `signoff sim` run of the column bench on 8b5a396, whose column deck is the same at 4a846f3). When both cells hold 1, blb falls under both pulses and the AND side fires; when they differ, each line falls once to about half the supply and neither side fires.

![bitlines](bitline.png)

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
| ibias | input | 1 | 10 uA into the pin, on at least 51 ns before the first read or XOR after wake |
| vdd, vss | supply | 1 each | 1.08 to 1.32 V |

Inputs must be held for at least 0.5 ns after the rising edge, because the address and data registers are clocked through clock gates.

rst_n may be asserted and released with clk running, held low or held high. While rst_n is low the compute clock is held low, so no compute starts, and the sequencer's registers are cleared; a compute or a write cut by reset is not completed. The host must release rst_n with op idle, and give the idle cycles of the wake sequence (Standby and wake) before the first operation. The reset testbench checks every output bit in five such cases from power-up (README, reset test).

## Trim

T follows the code geometrically, in steps of 12% at the low codes to 20% at the high codes. Code 3 is the reset code of an untrimmed part. The trim bench finds the code that puts the discharged bitline at or just below half the supply as word line B rises. Pulse widths are from the delay-line bench in the CI run of 4a846f3 (schematic delay line), the same as in the run of 68f94b4.

| Code | T at tt (ns) | T at ss_cold (ns) | T at ff_hot (ns) |
|---|---|---|---|
| 0 | 0.175 | 0.256 | 0.123 |
| 3 | 0.255 | 0.371 | 0.176 |
| 7 | 0.501 | 0.746 | 0.356 |

The trim bench chose these codes in the CI run of 4a846f3, on the extracted column (the runs of 4c46a69 and 8b5a396 gave the same). The plot (doc/trim.png, made by `make plots` with doc/plots/trim_plot.py from a run's logs) shows T against code for the delay line alone and the bitline error for each code that the search tried; it was drawn from the CI run of 4c46a69, on the extracted column.

![trim](trim.png)

| Corner | Code | Bitline at word line B less 0.5 VDD, trimmed (mV) | At code 3 (mV) |
|---|---|---|---|
| tt | 6 | -28.6 | +231.2 |
| ss_cold | 7 | -62.9 | +257.9 |
| ff_hot | 7 | -83.6 | +315.4 |
| sf_cold | 7 | -18.0 | +287.6 |
| fs_hot | 6 | -46.4 | +247.1 |

The search starts at code 3, steps toward the sign of the error and stops where the error changes sign or at code 0 or 7. It keeps the nearest code at or below half the supply, if that lies within 120 mV of half, and otherwise the nearest code: a pulse that leaves the bitline just below half discharges the line that both cells pull far enough for the sense pair at ss_cold (design note Sense outputs on the drawn column). The macro bench's own search starts at the code listed above for its corner. On the schematic column with 8 fF of bitline wire the codes were 2 to 4; the drawn bitlines carry 24 to 25 fF, and at ss_cold, ff_hot and sf_cold the top code is in use.

## Energy

Energy per cycle counts the charge drawn from vdd and the bias current times VDD over one 20 ns cycle. The macro_schematic bench reads each block from its own supply meter in the macro bench's eight-cycle sequence at tt, 50 MHz, trim code 6 (the column's schematic with the drawn bitlines' wire, 25 fF a line, CI run of 4a846f3). The specification allows 4 pJ per XOR cycle, and the figure is over it.

| Block | Worst XOR cycle (pJ) | Mean of four XOR cycles (pJ) |
|---|---|---|
| Bitlines and array | 1.68 | 1.10 |
| Column periphery: sense, latches, write drivers | 0.66 | 0.69 |
| Rows: decoders, word-line drivers, replicas, dout capture, delay line, sleep switch | 2.07 | 1.96 |
| Sequencer | 0.62 | 0.61 |
| Bias, 10 uA | 0.24 | 0.24 |
| Total | 5.28 | 4.60 |

With the 8 fF estimate of bitline wire and trim code 2 (run of 68f94b4) the worst XOR cycle took 4.55 pJ, of which 0.91 pJ in the array. In macro_100 on the extracted column the worst XOR cycle took 5.47 pJ at tt. The design note Energy per XOR cycle over 4 pJ splits the rows and the column periphery by sub-block.

## Standby and wake

To enter standby, the host stops clk low with op idle, asserts sleep and switches ibias off. The sleep switch then turns off a PMOS header over the sequencer, decoders, word-line drivers, delay line and column periphery, and turns off the array footer, so that the array's source (vssa) rises until a long-channel clamp holds it. Clamps on the always-on supply hold every word line low, precharge on and dout low.

The cells' pull-ups draw from an array supply (vdda) of their own in each column, with their n-wells on vdd. A 6/0.2 um header in the column's precharge cell connects vdda to vdd while awake and is off in sleep, and a 0.15/10 um diode stops vdda about 0.3 V below vdd. The pull-ups then leak a quarter of what they would with their sources on vdd. The write drivers' bitline pull-downs return to vssa, so in sleep they are off against the precharged bitlines. The cells keep their data with vssa raised and vdda lowered.

The standby current is the whole macro's vdd current once vssa and vdda have settled. The standby testbench (benches/standby.sp, written by benches/standby_deck.py) holds the high node of every cell near its sleeping level by .ic. It reads vssa and vdda twice, 1 us apart, and averages the vdd current between the two readings. A run whose readings differ by more than 5 mV stops with an error.

| Corner | Standby current (uA) | vssa (mV) | vdda (mV) | Source |
|---|---|---|---|---|
| ff_hot | 0.776 | 187.2 | 1024.3 | standby testbench, extracted column, CI run of 4a846f3 |
| tt | 0.013 | | | standby testbench, extracted column, trim code 6, run once outside CI |
| fs_hot | 0.292 | 92.9 | 944.8 | standby testbench, schematic column, 4 us of sleep before the first reading, run once outside CI |
| tt | 0.014 | 5.1 | 905.7 | standby testbench, schematic column, run once outside CI |
| sf_cold | 0.005 | 1.8 | 785.9 | standby testbench, schematic column, run once outside CI |
| ss_cold | 0.0006 | 0.1 | 779.8 | standby testbench, schematic column, run once outside CI |

At fs_hot vdda was still falling by 27 mV a microsecond after the testbench's usual 0.5 us of sleep, so that corner was run with the first reading at 4 us (`--at first_reading=4u`), where both readings agree within 5 mV. The runs on the schematic column outside CI were made with `signoff sim` on the netlist of 536300d, with 8 fF of estimated bitline wire and trim code 3, and the run at tt on the extracted column on the commit that brought it into the benches. At ss_cold signoff does not judge the figure against the row, because it is more than a thousand times below the limit and signoff takes such a value for a unit error. At the cold corners vssa stays within 2 mV of ground, because the array leaks too little to lift it within the run. Copies of the testbench that end in sleep found every storage node right at fs_hot, sf_cold and ss_cold (design note Standby leakage at ff_hot).

To wake, the host drives rst_n low, releases sleep, releases rst_n once the periphery supply is up, and gives two idle cycles before the first operation. The standby testbench runs this sequence with the intervals below. Shorter intervals were not simulated.

| Step | Pin | Time |
|---|---|---|
| 1 | rst_n low | |
| 2 | sleep low | 2 ns after rst_n falls |
| 3 | rst_n high | 8 ns after sleep falls |
| 4 | clk, two idle cycles | first rising edge 10 ns after rst_n rises |
| 5 | first read, write or XOR | third rising edge |

ibias must be on at least t_min before the rising edge of the first cycle that is not idle. Idle cycles do not start the delay line, so ibias may still be off when sleep falls. The lead lets the reference current charge the gates of the delay line's bias mirror from ground and lets the mirror settle:

t_min = C (V_GS + 5 I / g_m) / I

C is the gate capacitance of the mirror on the ibias pin, V_GS the gate voltage at which the mirror's diode carries I, and g_m the diode's transconductance. The first term is the time that I takes to charge the gates, and the second is five time constants C/g_m, after which the mirror's current is within 1% of its final value. The values come from an operating point and a small-signal analysis of the delay line at each corner, and ss_cold needs the longest lead.

| ibias | C (pF) | V_GS (V) | I/g_m (mV) | t_min (ns) |
|---|---|---|---|---|
| 10 uA | 0.64 | 0.47 | 64 | 51 |
| 5 uA | 0.59 | 0.43 | 50 | 81 |

Between 5 and 10 uA the standby testbench takes the lead as 0.31 pC / I + 20 ns, which is at least the formula's value at every corner, checked at each whole microampere from 5 to 10. A step of ibias into the delay line alone, with the pin starting from ground, brought the mirror's gate within the voltage that moves its current by 1% after at most 37 ns at 10 uA and 55 ns at 5 uA (fs_hot in both cases).

The testbench turns ibias on exactly that lead before the rising edge of an XOR of rows 3 and 12 into row 9, whose old content is the complement of the result. With 10 uA this is 7 ns after sleep falls. It checks dout at the end of the XOR cycle and of the idle cycle after it, and both storage nodes of every cell.

| Corner | ibias | Lead (ns) | Trim code | Wrong dout bits | Wrong cells | Netlist |
|---|---|---|---|---|---|---|
| ff_hot | 10 uA | 51 | 7 | 0 | 0 | present, extracted column, in CI |
| tt | 10 uA | 51 | 6 | 0 | 0 | present, extracted column, run once outside CI |
| tt | 10 uA | 51 | 3 | 0 | 0 | schematic column of 536300d, run once outside CI |
| ss_cold | 10 uA | 51 | 3 | 0 | 0 | schematic column of 536300d, run once outside CI |
| sf_cold | 10 uA | 51 | 3 | 0 | 0 | schematic column of 536300d, run once outside CI |
| fs_hot | 10 uA | 51 | 3 | 0 | 0 | schematic column of 536300d, run once outside CI, after 1.5 us and after 5 us of sleep |
| ff_hot | 5 uA | 82 | 3 | 0 | 0 | earlier, pull-ups on vdd |

CI runs the testbench at ff_hot with 10 uA and trim code 7, the code that the trim search finds there on the extracted column. At code 3 on the extracted column the wake XOR at tt gave 16 wrong dout bits and 8 wrong cells, because code 3 is too short for the drawn bitlines, so the host must load the part's trimmed code before the first XOR after a wake. The other rows were run once with `signoff sim`, setting ibias_ua, trim_code or first_reading with --at. The 5 uA row is from an earlier netlist, whose pull-ups sat on vdd and whose write pull-downs returned to vss, and was not repeated on the present one. The testbench runs at reltol=1e-3 with chgtol=1e-15 and gmin=1e-15 and a maximum step of 1 ns. The default gmin of 1e-12 S left ss_cold without an operating point, and a 20 ns maximum step let the run stop at the XOR's clock edge after a long sleep at fs_hot (design note Whole-macro transient stops).

dout is not defined from the release of sleep until the end of the first read or XOR.

## Model

A real-number SystemVerilog model (model/novrix_macro_model.sv around 16 copies of model/novrix_column_model.sv, with the sequencer's RTL) describes each compute with the circuit's equations: the bitline falls at the cell's read current over the bitline capacitance, each window lasts what the delay line gives for the trim code, and a sense output is valid a measured delay after its split passes the threshold. Its parameters are simulated at each corner from the blocks on transistors, with the extracted column (doc/model.md). Its access time, from word line A's rise to a valid sense output, against a column deck on transistors at the same trim code, from the CI run of 4a846f3:

| Corner | Trim code | Model (ns) | Transistors, extracted column (ns) | Model less transistors |
|---|---|---|---|---|
| tt | 6 | 1.125 | 1.224 | -8.1% |
| ss_cold | 7 | 1.965 | 2.088 | -5.9% |
| ff_hot | 7 | 0.917 | 0.990 | -7.4% |
| sf_cold | 7 | 1.571 | 1.690 | -7.1% |
| fs_hot | 6 | 0.992 | 1.076 | -7.8% |

The specification allows 15% either way. Under the sequencer's RTL the model runs writes, reads, XORs in and out of place, sleep and wake, and ChaCha20 quarter rounds with the additions and rotations done outside the macro, which agree with the published vector of ChaCha20 and Poly1305 for IETF Protocols, section 2.1.1 (logic bench, 891 checks, no failure, same run).

## Area

| Block | Size (um) | Area (um2) | Source |
|---|---|---|---|
| Column: 16 cells, precharge, sense pair, latch, write driver | 4.00 by 124.72 | 498.9 | drawn (layout/novrix_column.tcl), DRC and LVS clean |
| Bitcell | 2.76 by 4.10 | 11.3 at the pitch (12.3 for the cell's bounding box) | drawn |
| 16 columns side by side | 64.0 by 124.72 | 7,982 | columns at their 4.00 um pitch, not drawn as an array |

The rows, the delay line, the sleep switch and the sequencer are not drawn, so the macro's area is not known. The sequencer alone placed and routed in the stock flow on a 160 um die with a 120 um core, which the flow's power ring sets rather than the logic.

![column](layout_novrix_column.png)

## Sign-off summary

The CI run of 4a846f3 (`.ci/run` on a clean clone) ended SIGNOFF OPEN for signoff/novrix.toml, with 39 of its 40 rows met and all four planted faults caught, and SIGNOFF PASS for signoff/novrix_column.toml (DRC, LVS, extraction, the column bench and the layout fault). The row left is energy per XOR cycle, 5.28 pJ against 4 pJ at tt, which stands in signoff/pending with the attempts made on it (design note Energy per XOR cycle over 4 pJ). The README's results table gives every row with its worst figure, the netlist it ran on and its corner.

## Design figures

The drawn column is 4.00 by 124.72 um (498.9 um2), DRC and LVS clean in the CI run of 4a846f3, with the bitcell at a 2.76 by 4.10 um pitch (README, Layout). Magic's extraction gives each bitline 24 to 25 fF of wire and the whole column 193 fF. Figures marked "extracted column" above come from benches that simulate that extraction in every column, with every other block on its schematic. Energy is from the column's schematic with the drawn bitlines' wire, as the specification asks. Figures of the macro rows are kept in the README's results table, each with the run that made it.
