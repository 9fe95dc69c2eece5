# Whole-macro transient stops

## Failure

With the dout capture moved to the rows, the macro bench stopped at sf_cold with 'timestep too small' at 2.847 ns, 0.8 ns after the bench released rst_n, and macro_100 stopped there at 2.417 ns, as it had on the netlist before. ngspice named the inner node of the bench's clock buffer each time. That buffer's input stays at 0 V until 4 ns, and its inner node is the first free node of the deck, which ngspice names whenever Newton's method fails on every node at once, so the name does not point at the cause.

## Cause

A copy of the sf_cold deck that saved every node showed what moved in the last accepted steps. rst_n, driven by the bench's sg13g2_buf_1, rose from 0 to 0.95 V over 0.8 ns, because it fed the reset pins of all 30 sequencer flops (about 0.1 pF) as well as the sleep switch. The five flops whose D input was high (op, two addr_d bits and one addr_b bit) resolved their master latches together on that slow edge, and one inner node of each (between the stacked PMOS of the master's feedback) floated up to 1.30 V against a 1.08 V supply. The step had grown to 0.25 ns over the slow ramp, ngspice accepted one step across the five flips, and every smaller step after it failed.

Three copies of the same deck, each with one change, ran past the stop to 3.2 ns: a sg13g2_buf_8 as the bench's reset driver, method=trap, and reltol=1e-4. The last two change the solver only and were not adopted.

## Fix

The macro buffers rst_n with one sg13g2_buf_4 on vddp before the sequencer, so the pin carries one gate and the flops see a sharp edge whatever the host's driver. The sleep switch still takes rst_n from the pin, because it must act while vddp is off. With this change the macro and macro_100 benches ran through at sf_cold with 0 errors, and macro_100 gives a figure there for the first time.

## XOR after an idle cycle, and the wake

The CI run of the changed netlist (with the 1/0.2 um sense devices) then stopped twice more with 'timestep too small', again naming the clock buffer's inner node or the sleep buffer's:

- macro_schematic at tt, at 105.127 ns, 1.13 ns after the edge of the in-place XOR that follows the idle cycle
- standby at ff_hot, 1.9 ns after sleep fell, while vddp powered up

A copy of the first deck that saved every node showed the last accepted step (97 ps) spanning the snap of the delay line's first stage, whose ramp node fell from 0.41 to 0.13 V while its output rose from 0.68 to 1.07 V, together with the 16 latch clears turning the XOR gates over. That deck had taken 10,680 Newton iterations for 1,240 time points. Copies with one change each gave:

| Change | macro_schematic at tt | standby at ff_hot |
|---|---|---|
| method=trap | ran past the stop with 4,463 iterations for 903 points | |
| reltol=1e-4 | not finished when it was stopped | ran through, 0.778 uA, wake XOR and every cell right |
| a breakpoint every 0.25 ns through the wake | | ran through, same figures |
| a resistive divider ahead of the clock buffer | stopped at the same time, naming the clock buffer | |

The trapezoidal rule was then tried in all four whole-macro benches. The macro bench stopped at sf_cold at 145.24 ns, 1.24 ns after the edge of the XOR that follows a read, and the standby deck stopped in the wake at all five corners, so it was dropped. The whole-macro decks (macro, macro_100, macro_schematic and standby) now run at reltol=1e-4, and the column and block decks keep 1e-3. This doubles the analysis time of a macro deck (891 to 998 s against 419 to 500 s at tt, ff_hot and fs_hot). No single node was found that a circuit change could mend for these stops, so the finding stays open.

## Charge tolerance

The truncation test of ngspice compares each device charge's local error against reltol times the larger of that charge and chgtol, and chgtol defaults to 1e-14 C. Most devices here hold 1e-16 to 1e-15 C, so at reltol=1e-3 the test allowed an error of the order of a small device's whole charge in one step. The steps across the delay line's snaps and the latch clears were accepted under that bound, and the stops followed them. reltol=1e-4 cured the stops only because it tightened the same bound tenfold, and it tightened the Newton tolerance tenfold with it.

With chgtol=1e-15 C and reltol=1e-3 the bound is set by the devices' own charge again. Copies of the failing decks, each changed in that line only, gave:

| Deck | reltol=1e-3 | reltol=1e-4 | reltol=1e-3, chgtol=1e-15 | reltol=1e-3, chgtol=1e-16 |
|---|---|---|---|---|
| macro_schematic at tt | stopped at 105.127 ns | 0 errors, 4.551 pJ, 1465 s | 0 errors, 4.548 pJ, 899 s | 0 errors, 1451 s |
| standby at ff_hot | stopped in the wake | 0.778 uA, 237 s | 0.778 uA, wake right, 154 s | 0.778 uA, wake right, 217 s |
| macro at sf_cold | | 0 errors, 963 s | 0 errors, 609 s | |
| macro at ss_cold | | 0 errors, 997 s | 0 errors, 587 s | |
| macro_100 at sf_cold | | 0 errors, 700 s | 0 errors, 462 s | |

The seconds are CPU time of the ngspice run from the operating system for the changed copies, and ngspice's analysis time for the reltol=1e-4 runs of the CI run of e0cc024. bitline_at_wordline_b moved by 2 to 3 mV between the two settings in these decks, and by up to 7.1 mV (macro_100 at fs_hot) over all ten macro and macro_100 decks of the CI runs of e0cc024 and 68f94b4, and every energy by under 0.01 pJ. The whole-macro decks (macro, macro_100, macro_schematic, the random sequences and standby) now run at reltol=1e-3 with chgtol=1e-15 C. The column and block decks keep the default, because none of them has stopped.

So the stops came from the simulator's charge tolerance, which is scaled for larger devices than these, and not from a node of the circuit.

## Operating point

The macro bench preloaded the rows with .ic on both nodes of every cell, which holds 512 nodes through ngspice's operating point. Copies of the macro_100 deck at tt that stopped after 0.3 ns took, in CPU time:

| Preload | CPU (s) |
|---|---|
| .ic on q and qb of every cell | 94 |
| .ic on q and qb, noopiter | 78 |
| .ic on the high node of every cell only | 39 |
| .nodeset on q and qb | 36 |

The macro and macro_100 benches were also run whole with .nodeset at every corner. They counted 60 to 74 and 52 to 68 wrong bits, 132 of them stored bits in macro at tt, so ngspice had dropped the nodesets on its way to the operating point and about half the cells came up in the other state. The macro bench now holds only the high node of each cell, as the standby deck already did, and the stored bits of every row are checked at the end of each deck.

## Standby at ss_cold

At ss_cold the standby deck found no operating point, at reltol=1e-4 and again at 1e-3 with chgtol=1e-15. ngspice reported a singular matrix at an internal node of a sequencer flop's PMOS on the sleeping periphery supply, then gmin stepping and source stepping failed. The default gmin puts 1e-12 S across every junction, far more than the leakage of a device at -40 C. With gmin=1e-15 S the operating point converged at once and the deck ran through its sleep and wake with 0.62 nA of standby current, the wake XOR right and every cell kept (copy of the deck, 182 s of CPU). The standby deck now runs with gmin=1e-15 S.

## Standby wake after a long sleep at fs_hot

At fs_hot vdda had not settled by the standby deck's readings, so that corner was run with 4 us of sleep before the first reading. That run stopped with its timestep too small exactly at the rising clock edge of the XOR after the wake, at reltol=1e-3 with chgtol=1e-15, and again at reltol=1e-4 and with itl4 raised to 40 and to 100. A copy that saved every node showed the idle wake cycles stepped at 1.4 to 2.9 ns right up to that edge, because the deck's maximum step was 20 ns. Nothing in the circuit was moving fast there. The nodes outside the rails at that point were floating stack nodes in the kit's flops (up to 1.41 V against a 1.32 V supply, pumped when vddp powered up) and in the sleep switch's bias stack (-0.15 V), none of them changing by more than 20 mV over the last three steps. With a 1 ns maximum step the same copy ran through, with 0.292 uA, the wake XOR right and every cell kept. The standby deck now steps at most 1 ns. At ff_hot it took 248 s of CPU with 1 ns against 154 s with 20 ns, both measured with other runs sharing the machine.

## Random sequences

`make sequences` draws eight cycles of operations, rows and data from each of the seeds 7 and 11 and runs them on the macro deck exactly as the macro bench drives it, at 50 MHz at every corner, outside CI. It was run once on the netlist and options of 536300d, with the trim search of 6284c00 for the later runs, which chooses the same codes:

| Seed | Sequence | Corners | Wrong bits | Stops | CPU a run (s) |
|---|---|---|---|---|---|
| 7 | XOR 10,2 to 12; XOR 12,2 to 5; write 4, 14 and 15; read 4; write 0; idle | all five | 0 | none | 416 to 481 |
| 11 | read 12; write 11; read 9; write 13; read 3; XOR 10,2 to 2; XOR 15,14 to 9; idle | all five | 0 | none | 464 to 575 |

Both sequences hold an XOR that follows an XOR and reads followed by writes, the two cases that stopped in the review's runs. The starting rows are drawn from the same seed, and the summary of each run is in build/sequences.

## Open

The standby deck and the two random sequences ran through at every corner on the present options, and the CI decks gave the same bits as at reltol=1e-4, with the bitline at word line B within 7.1 mV and every energy within 0.01 pJ. The stops were traced to the simulator's tolerances and step limits rather than to a node of the circuit, so a sequence that none of these runs contains may still find a stop. A copy with both latches of every column held cleared by the sleep clamp had stopped at the same time as before at tt, so that change was not kept.
