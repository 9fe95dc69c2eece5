# Energy per XOR cycle over 4 pJ

## Failure

The specification allows 4 pJ per 16-bit XOR cycle at tt and 50 MHz, delay-line bias included. The first landing's macro bench gave 4.86 pJ, and the rebuilt sense pair and latch clear raised it to 5.49 pJ. The macro bench now reads each block from its own supply meter. In its eight-cycle sequence at tt (schematic, trim code 2, 10 uA bias) the worst XOR cycle took 4.73 pJ and the mean of the four XOR cycles 4.40 pJ:

| Block | Worst cycle (pJ) | Mean (pJ) | Plan's budget (pJ) |
|---|---|---|---|
| Bitlines and array (vdd into the columns) | 0.89 | 0.62 | 1.1 with precharge and write-back |
| Column periphery (sense, latches, write drivers) | 0.97 | 1.03 | 0.4 for sense and latches |
| Rows: decoders, word-line drivers, replicas, delay line, sleep switch | 1.98 | 1.87 | 0.35 + 0.5 with the bias |
| Sequencer | 0.64 | 0.64 | 0.75 |
| Bias, 10 uA for the whole cycle | 0.24 | 0.24 | |

The rows are the largest part. Their replicas drive the columns' sense enable, latch clear, precharge and write enable, so those lines' loads are counted there.

## Where the energy goes

A copy of the macro deck was run at tt with the same eight cycles and trim code 2, with a zero-volt meter on the supply pin of each block inside the rows and of the sense pair, latch and write driver in every column. The deck with all 55 meters stopped with 'timestep too small' at 105 ns, so the row meters and the column meters were run in two decks. Both gave the bench's own 4.73 pJ, and the sub-blocks add up to the bench's rows and column periphery within 0.03 pJ.

| Sub-block | Cycle 1, the worst (pJ) | Mean of the XOR cycles (pJ) |
|---|---|---|
| Delay line | 0.75 | 0.73 |
| Precharge replica, two swings of pre_n | 0.37 | 0.33 |
| Word-line drivers (A, B and D) | 0.32 | 0.28 |
| Sense-enable replica | 0.22 | 0.22 |
| Write-enable replica | 0.19 | 0.16 |
| Latch-clear replica | 0.13 | 0.13 |
| Decoders | 0.03 | 0.04 |
| Latches, 16 columns | 0.64 | 0.71 |
| Write drivers, 16 columns | 0.30 | 0.29 |
| Sense pairs on vddp, 16 columns | 0.03 | 0.03 |

A copy of the delay_line bench at tt (code 2, one XOR cycle at 100 MHz) put each group of the delay line's devices on its own meter. Of its 0.75 pJ the five ramps took 0.21, the pa and pb buffers 0.15 each, the ramp detectors and stage inverters 0.10, the gclk buffer 0.05, the precharge logic 0.04 and the se, wb and clr logic 0.05 pJ. Each ramp draws current only while it falls, and all are recharged together when gclk falls, so neither the mirror legs nor the starved stages carry a static or long-lived current. From the line loads, each replica spends about 0.05 to 0.08 pJ inside the driver for every rise and fall, on top of its line, and an XOR cycle has five such swings and three word-line pulses. A word-line driver took 114 fJ for one pulse into a word line in a scratch deck at tt, of which about a third charges the word line itself.

In the history deck at tt a latch took 37 to 49 fJ a cycle. The pulse stretcher of the dout hold took 19 to 20 fJ of it in every compute, about 0.31 pJ a cycle in 16 columns, and most of that charges the gates of its two 0.15/2 um devices. The read-select gate and the held node took 11 fJ when dout fell, and the dout driver 10 fJ when it rose.

## Attempts

1. The delay line's sense-enable, precharge and write-back chains had been sized for 60 to 80 fF of load, but each drives only the input of one replica driver. They were cut to inverters of 0.3 to 0.8 um. In the delay-line bench at tt the delay line's own charge over an XOR cycle fell from 0.975 pC to 0.610 pC, about 0.44 pJ. This change is kept.
2. Precharge was held off from word line A to the end of the write-back in XOR cycles, so that the bitlines were not charged after sense only to be driven again. The write drivers only pull down, and the line that must stay high was left at the 0.05 V that the two pulses had left, so the write failed in the history bench. It was dropped.
3. The bias was halved to 5 uA with the mirror's reference device halved, so that every leg kept its current. The legs then ran about 4% faster than with 10 uA (the narrower reference device sits at a different threshold), and the trim span fell to 2.78 at tt and 2.73 at ss_cold against at least 2.8. It was dropped until the trim legs are spaced again.
4. The two slow devices of the dout hold's pulse stretcher were made minimum switches, each in series with an always-on long device (0.15/4 um NMOS, 0.15/2 um PMOS) whose gate sits on a rail, and the latch's XOR and read-select gate were cut to minimum size. In the history deck at tt a latch took 27 and 38 fJ instead of 37 and 49 fJ, and the macro bench at tt (with attempt 6) gave 4.50 pJ in the worst XOR cycle and 4.17 pJ on average, with 0 errors. At ss_cold the history deck gave 4 wrong bits, with dout never falling. The node between switch and long device rests at the rail and shares its charge with the slow node as soon as the switch opens, and se_d fell from 0.92 V to 0.28 V within 0.13 ns. Longer devices made that step larger, because their channel charge adds to it. With 12 and 8 um the pass gate still shut 0.6 ns after sense enable fell, while the AND latch set about 0.15 ns after it and the held node never rose past 0.4 V. With the long device on the output side its channel charge would swing with the node and cost about as much as the gate it replaces. The minimum-size XOR and read-select gate saved under 1 fJ a column in that deck. It was dropped.
5. The first slow device of the pulse stretcher alone was made a minimum switch, keeping the 0.15/2 um PMOS. A latch took 31 and 43 fJ in the history deck at tt, about 0.09 pJ a cycle less in 16 columns. The history deck gave 0 wrong bits at all five corners and the sense bench 0 at ss_cold and ff_hot. At ss_cold, however, the pass gate's PMOS turned off before the late AND latch had pulled the held node up, so the node stalled at 0.55 V for about 1 ns and dout sat at 0.77 V until the keeper resolved it after the pass gate shut. That margin is too thin for a part with mismatch, so the change was dropped.
6. The pa and pb buffers were cut from 0.5/1, 1.5/3 and 4/8 um to 0.4/0.8, 1/2 and 2/4 um. Into 40 fF a scratch deck at tt gave 103 fJ a pulse instead of 137 fJ with the same 50% delay, and a 10 to 90% rise of 85 ps instead of 57 ps. The slower edges stretched the code-0 pulse (0.256 to 0.264 ns at ss_cold, 0.123 to 0.128 ns at ff_hot) and moved code 7 by under 0.5%, so the delay_line bench gave a trim span of 2.822 at ss_cold and 2.793 at ff_hot against at least 2.8. With attempt 4 the macro's rows fell from 1.98 to 1.93 pJ. It was dropped. A code-0 leg about 4% wider would restore the span, and was not simulated.
7. A word-line driver with its output stage halved (3.5/1.65 um behind a 0.8/0.5 um stage) took 111 fJ a pulse instead of 114 fJ in the scratch deck at tt, because the crowbar current of the slower edges takes back most of what the smaller gates save. It was not adopted. Any slower driver also delays the fall of se, and compute_end at ss_cold stands at 3.984 ns against 4.0 ns.
8. Feeding the latch clear straight from the delay line, without its replica, would save about 0.08 pJ by estimate, and was not built. At the end of a write-back the clear would then reach the write drivers' data about one replica delay earlier, while the write enable is still released through its own replica, which by estimate leaves about 0.1 ns at tt before a driver could pull the wrong bitline.
9. The dout hold's closing edge was moved out of the 16 latches into one generator in the rows (novrix_dout_hold), which takes se, delays its fall through the same two slow stages that each latch had, and drives a complementary pair of capture lines through inverter buffers sized for about 22 fF each. The capture_n driver takes the capture line as its input, so the PMOS of every pass gate shuts after its NMOS. The write driver no longer forms its own NOR(AND, NOR) and takes the latch's. In the history deck at tt a latch took 17 to 30 fJ a cycle instead of 37 to 49 fJ, and the generator took 119 fJ a cycle with the 16 columns' gates and wire on its lines. The lines close 1.28 to 1.68 ns after se falls over the five corners, against 1.25 to 1.56 ns for the latch's own stretcher, so no corner closes earlier than before. In the macro bench at tt (schematic, code 2, run by hand with `signoff sim` on the changed netlist) the worst XOR cycle took 4.55 pJ instead of 4.77 pJ and the mean of the four XOR cycles 4.19 pJ instead of 4.43 pJ. The column periphery fell from 0.99 to 0.67 pJ in the worst cycle and the rows rose from 2.01 to 2.10 pJ. This change is kept.

## Next

Attempts 1 and 9 are kept, and the worst XOR cycle stands at 4.55 pJ. What the rows and the latches spend is mostly the work of their function in this architecture: eight driver swings a cycle, the delay line's ramps and pulse buffers, and the capture lines. No single change within them removes the 0.55 pJ that are missing.

The largest part that a design change can still remove lies in the write path. The restore of the bitlines between sense and write-back costs the second swing of pre_n (0.32 to 0.37 pJ in the precharge replica in an XOR cycle against 0.23 pJ in a read) and charges both bitlines of every column whose operands differ, although the write-back then discharges one of them. A write driver that drives both bitlines would let precharge stay off from word line A to the end of the write-back (attempt 2), which by estimate saves about 0.25 pJ. The write drivers take 0.29 pJ a cycle, part of it because the latch clear turns the inputs of their XOR gate over in every compute. The bias takes 0.24 pJ at 10 uA, and 5 uA needs re-spaced trim legs (attempt 3). A wider code-0 leg with the smaller pa and pb buffers of attempt 6 would save about 0.05 pJ.

## On the drawn column

The drawn column's bitlines carry 24 to 25 fF of wire each instead of the 8 fF estimate (design note Sense outputs on the drawn column). The macro_schematic bench now puts 25 fF on each bitline of the schematic column, and its trim search chose code 6 at tt instead of 2. Run alone with `signoff sim` on the commit that brought the drawn column into the benches, it gave 5.28 pJ in the worst XOR cycle and 4.60 pJ on average, with 1.68 pJ in the array in that cycle against 0.91 pJ before. The rows, the column periphery and the sequencer moved by under 0.05 pJ. The bitline wire is therefore now the largest single item that the design can cut: drawing the write driver above the latch would shorten the bitlines by the latch's height (design review R18).
