# Real-number model

The model (model/novrix_column_model.sv and model/novrix_macro_model.sv) describes one compute of a column with the equations of the circuit and instantiates the sequencer's RTL unchanged, with the kit's cell models for its clock gates. The macro model has the macro's pins (clk, rst_n, op, the three addresses, din, trim, sleep and dout) and 16 column models. Its delays are in ns, its currents in uA and its capacitances in fF, so a current over a capacitance is a slope in V/ns.

## Compute

On each rising edge of the gated clock both bitlines start at VDD and both latches are cleared. Word line A opens start_ns later for pulse_a_ns, and word line B opens after gap_ns for pulse_b_ns. Under an open word line the bitline on the side of the cell's 0 falls as

dV/dt = -I(V) / C_bitline,

where the read current I falls linearly from i_read_full_ua with the bitline at VDD to i_read_half_ua at half the supply. The model integrates this in closed form over each pulse and stops the bitline at ground. Sense starts sense_start_ns after word line B falls. A sense output fires when its own bitline stands more than sense_threshold_v above the other, and it is valid sense_delay_and_ns or sense_delay_nor_ns later. An output that has not fired when the sense window (sense_width_ns) closes is not latched. dout is then AND in a read and NOR(AND, NOR) in an XOR, and it holds until the next compute. On the low phase the write-back stores NOR(AND, NOR), or din in a write cycle, into row D.

The model's access time is the time from word line A's rise to the firing output's valid level. In sleep dout is low, the array keeps its data, and the latches and the sequencer's registers lose theirs, so only the reset of the wake cycles brings the macro back. A compute still running at the falling edge is counted as an overrun, which the logic testbench checks.

## Parameters

model/params.py writes the parameter file for the corner that signoff gives it, from two decks. The model reads it at time 0 through `+params=FILE`, and stops if a name is missing. No parameter file is committed.

| Parameter | Deck | Measurement |
|---|---|---|
| i_read_full_ua, i_read_half_ua | column | current of row 0, holding 0, into a bitline held at VDD and at half the supply, precharge off |
| c_bitline_ff | column | 20 uA drawn from an idle bitline, time from 0.9 VDD to 0.5 VDD |
| sense_delay_and_ns, sense_delay_nor_ns | column | sense enable to the firing output, both at half the supply, with the other bitline at 0.2 VDD |
| start, pulse_a, gap, pulse_b, sense_start, sense_width (each code) | timing | delay line, word-line drivers A and B and the sense-enable replica, one copy per trim code, loads of the delay-line bench, all edges at half the supply |
| sense_threshold_v | none | 0.45 VDD, halfway between the 0.6 VDD split that the sense pair must switch and the 0.3 VDD split that it must hold |
| vdd_v | none | the corner's supply |

The column deck holds four copies of the column that signoff gives the bench (the extracted column where novrix_column is listed with its layout). sense_start is negative where sense enable reaches the columns before word line B has fallen at the cells.

## Benches

| Bench | Command | Figures |
|---|---|---|
| logic | model/logic.py | failures, checks and trim_code, at tt |
| model | model/access.py | access_error_pct, with model_access_ns and transistor_access_ns, at every corner |

The logic testbench (tb/novrix_logic_tb.sv) runs the model with the trim code that the trim bench chose at tt (6). It writes and reads every row, computes XORs out of place and in place (D equal to A and to B), back to back and with idle cycles between, runs 200 random operations, sleeps and wakes with two reset idle cycles, and runs ChaCha20 quarter rounds. A quarter round keeps its four 32-bit words in rows 8 to 15, low half first, does the additions and rotations outside the macro through reads and writes, and runs every XOR step in the macro. Its results are checked against the testbench's own quarter round and, for the published vector, against the values in tests/cases/chacha20_quarter_round.txt (ChaCha20 and Poly1305 for IETF Protocols, section 2.1.1). dout is checked at the end of every cycle after a read or XOR, and every stored row is compared with the reference after each group.

The model bench runs the model and a transistor deck at the same corner and trim code (the code that the trim bench chose there). The transistor deck is the column testbench of the trim search with the delay line, the replicas and the word-line drivers, and two columns, one whose rows A and B hold 1 (AND fires) and one whose rows hold 0 (NOR fires). Each access time is the later of its two outputs.

## Results

The figures come from the CI run of 4a846f3 (`signoff run signoff/novrix.toml`; the run of 8b5a396 gave the same), on the extracted column with the schematic delay line and drivers; `signoff sim` runs of the same benches one corner at a time, before the sequencer's compute gate changed, gave the same figures to the last digit shown. Model and transistor figures are each named.

| Corner | Trim code | Model access (ns) | Transistor access (ns) | Error |
|---|---|---|---|---|
| tt | 6 | 1.125 | 1.224 | -8.06% |
| ss_cold | 7 | 1.965 | 2.088 | -5.89% |
| ff_hot | 7 | 0.917 | 0.990 | -7.43% |
| sf_cold | 7 | 1.571 | 1.690 | -7.08% |
| fs_hot | 6 | 0.992 | 1.076 | -7.80% |

The model is 6 to 8% early at every corner. Its sense delay is taken with the other bitline held at 0.2 VDD, and its windows at drivers that carry lumped loads instead of the column, which is where the difference is expected to lie. It was not traced further.

The logic bench made 891 checks with no failure in the same CI run, on parameters simulated at tt on the extracted column.
