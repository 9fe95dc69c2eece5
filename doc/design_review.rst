Design review
=============

The architecture was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan. Each finding below names the case that failed, how much it
mattered, what changed and which bench or run covers it. A second reading of the plan added
findings 9 to 12. Findings that are still open are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Read current spreads 2.55 times from ss_cold to ff_hot and the delay line's pulse
       follows VDD as the target swing does, so eight 9% codes leave about 100 mV of
       bitline error at the extreme corners. A single-column word line is also faster
       than the macro's.
     - blocks bitline_at_wordline_b
     - Eight geometric codes of about 16%, spanning at least 2.8 times. Column decks load
       word lines A, B and D with the gates and wire of the other 15 columns.
     - trim bench at every corner; the macro bench prints the bitline as word line B rises
   * - 2
     - A ground-referenced skewed inverter cannot trip above about VDD - abs(Vtp) at
       ss_cold, while the half-discharged bitline can sit at 0.66 V.
     - blocks every XOR row at ss_cold
     - First cut: each skewed inverter returned its NMOS source to the opposite bitline.
       Its low level was that bitline's, which failed at ss_cold and sf_cold and was thin
       at tt. Replaced by a PMOS sense referenced to its own bitline (R2 below).
     - sense bench at ss_cold, sf_cold, ff_hot and fs_hot; macro bench at every corner
   * - 3
     - At ff_hot the sequencer's flops, the word-line drivers and the cell pull-ups at
       L = 0.13 um leak several microamps in standby.
     - blocks standby_leakage
     - PMOS header at L of at least 0.2 um over the periphery and logic, array source
       raised by a footer clamp, always-on clamps on word lines, precharge and dout,
       cell pull-ups at L = 0.2 um, sequencer reset on wake.
     - standby bench at ff_hot with a read back and a check of every row
   * - 4
     - 34 flops clocked every cycle take about 1 pJ of clock energy against 0.6 pJ.
     - about 5% on energy_per_cycle
     - The address registers load behind a clock gate on active cycles and din on write
       cycles only. Phase levels are decoded from the op register without more flops.
     - macro bench at tt, energy of each XOR cycle
   * - 5
     - A delay line started from a compute level registered on the same edge sees that
       level for a clock-to-output delay into a following write or idle cycle and starts
       a false compute.
     - wrong dout, late first compute
     - The delay line starts from the kit's latch-based clock gate, whose enable is
       op[1] from the pins.
     - macro sequences with XOR followed by idle and read
   * - 6
     - A cell B pushed past its trip point finishes flipping after word line B closes.
       dout and row D are right, and the corrupted operand goes unseen.
     - function rows unproven
     - The macro bench checks the storage nodes of all 16 rows at the end, the last XOR
       is in place and two complementary results are read back.
     - macro bench
   * - 7
     - The access device is 2.06 times stronger at fs_hot than at sf_cold, so a write
       trip of 0.3 VDD at fs_hot leaves about 50 mV at sf_cold.
     - write margin at sf_cold
     - The window is set from need: at most 0.5 VDD - 220 mV at fs_hot and ff_hot, at
       least 60 mV at sf_cold. Pull-ups of 0.8/0.2 um, fed through the column's array
       header, place the trip at 371 mV at fs_hot and 145 mV at sf_cold (schematic,
       nominal devices).
     - write_trip bench at sf_cold, fs_hot and ff_hot
   * - 8
     - The macro runs about 4,400 transistors, and the plan's benches came to 35 to 45
       minutes on 8 cores.
     - blocks the CI aim of 30 minutes
     - macro_100 preloads its operands by .ic. Column decks carry the delay line and
       three word-line drivers with lumped loads.
     - CI time recorded in the README
   * - 9
     - Waking from sleep, the sequencer's registers power up in arbitrary states and
       write-back is a level, so an arbitrary row could be written before the reset
       cycles.
     - data loss on wake
     - rst_n must be low before sleep falls and until vddp is up. The word-line clamp is
       held by sleep OR NOT rst_n.
     - standby bench wakes with write on the op pins and checks every row
   * - 10
     - The op register was to load on active cycles only, so an idle cycle after an XOR
       repeated its write-back, fighting precharge.
     - precharge and driver fight, data loss on sleep
     - The op register loads on every cycle, so idle clears it. Only the address and
       data registers are gated.
     - macro sequence with an idle cycle after an XOR
   * - 11
     - Sense outputs were never reset, so an output left low by an earlier read or XOR
       could be captured by the next XOR at ss_cold.
     - wrong XOR after a read
     - First cut: two PMOS in series reset each output high. The present sense clears
       each output to ground until sense and clears both latches in every compute
       (R1 and R2 below).
     - macro sequence reads a 1 and then computes 1 XOR 0 in the same columns; history
       bench
   * - 12
     - Write drivers with PMOS pull-ups on the switched supply would feed that supply
       backwards from the precharged bitlines in sleep.
     - blocks standby_leakage
     - The write drivers have no pull-up. Precharge on the ungated supply restores both
       bitlines after sense, and the driver pulls one line low during write-back.
     - standby bench

Review of the first landing
---------------------------

The first landing was reviewed again after its whole-macro runs, and the plan was corrected
for the sense, the latches, dout, precharge and the CPU time of CI. Findings R1 to R11 below
are that review's. Those marked open are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Transparent latches with keepers kept the previous result: every XOR that directly
       followed an XOR at tt missed the bits whose latch had to rise.
     - blocks function_typical
     - Set latches, cleared by a pulse from the delay line in the precharge window of
       every compute and set only by the sense pair (see "Latches that kept the previous result").
     - history bench at every corner; macro bench
   * - R2
     - The sense output fell only to the opposite bitline's level, which the latch could
       not tell from a high at ss_cold and sf_cold.
     - blocks every row at ss_cold and sf_cold
     - PMOS sense gated by the opposite bitline, drawing from its own bitline through an
       enable, output cleared to ground until sense (see "Sense pair at a 0.6 VDD split, cold corners").
     - sense bench at four corners and over 30 mismatch samples at ss_cold and ff_hot;
       macro bench
   * - R3
     - dout is decoded from the latches and the registered read select, so in the cycle
       after a read it falls to the XOR of a complementary pair.
     - wrong dout after a read
     - A pass-gate latch after the read select, opened by a pulse stretcher from sense
       enable, takes dout when the set latches have settled and holds it until the next
       sense (see "dout hold that closed before the latches settled").
     - history bench checks dout 1 ns after the next edge, past the latch clear, at every
       corner; macro bench checks dout at the end of the write and idle cycles after a read
   * - R4
     - Write-back off and precharge on travel equal paths, so drivers and precharge
       overlap at each edge.
     - driver and precharge fight
     - The precharge replica holds precharge off while the columns' write enable is high,
       and the write-enable replica waits for precharge to be off. Word line D follows
       the columns' write enable (see "Word line D opened before the write drivers").
     - delay_line bench at the columns, both edges: release_window and write_wait, at
       least 0.1 ns (0.218 and 0.211 ns at ff_hot)
   * - R5
     - Energy over the limit, 4.86 pJ at tt in the first landing.
     - breaks energy_per_cycle
     - Open. The delay line's output chains were sized for their real loads (0.44 pJ
       less in its own bench), the dout capture is made once in the rows (R14), and the
       macro_schematic bench reads each block from its own supply meter: 4.55 pJ in the
       worst cycle at tt, the rows 2.11 pJ of it. A metered split of the rows and the
       column periphery and nine attempts are in "Energy per XOR cycle over 4 pJ".
     - macro_schematic bench at tt, energy by block; signoff/pending
   * - R6
     - Standby current taken 20 to 36 ns into sleep, with the array source at 42 mV of
       its settled 0.3 V.
     - standby_leakage unproven
     - The standby deck holds only each cell's high node, so the array source starts at
       its sleeping level, and takes the current between two readings of vssa and vdda
       1 us apart, which must agree within 5 mV. Settled, the first netlist drew 1.42 uA at
       ff_hot. The cells' pull-ups now draw from a per-column array supply that a diode
       stops about 0.3 V below vdd in sleep, and the write pull-downs return to vssa:
       0.786 uA at ff_hot (see "Standby leakage at ff_hot").
     - standby bench at ff_hot; signoff/pending, standby_other_corners
   * - R7
     - CI needs more CPU than a 2-core machine has in 120 minutes.
     - blocks landing on a small machine
     - ``.options klu`` in every whole-macro deck and in the column decks, an explicit
       maximum step on every transient, one macro deck of eight cycles with preloaded
       operands, 20 ps steps in the column searches, and a trim search that stops where the
       bitline error changes sign. The macro decks now step at most 0.25 ns, because
       0.5 ns stopped at ff_hot, and their operating points took 150 to 490 s each in the
       first run with the per-column array supply, against about 126 s at tt before. Two whole runs took 265 and 284 CPU-minutes on 8 cores, so it
       stays open (see "Operating point at ss_cold").
     - CPU table in the README; signoff/pending, ci_cpu_budget
   * - R8
     - At ss_cold with a 0.6 VDD split the firing sense device cuts off once its own
       bitline has fallen by about 0.1 V, so a large output node starves.
     - breaks the sense budget at ss_cold
     - The bitline-fed output is about 1.5 fF (drain of the 1 um sense device and the
       0.6 um set transistor) and drives the set latch, whose pull-up is 0.15/0.3 um.
     - sense bench at ss_cold over 30 mismatch samples
   * - R9
     - Sense enables with sources on precharged bitlines and wells on the gated supply
       forward-bias in sleep.
     - breaks standby_leakage
     - The enables, their wells and their driver sit on vdd, and the driver's PMOS holds
       them off in sleep. The output clears sit on vddp, so no bitline leaks through the
       sense devices to ground in sleep.
     - standby bench at ff_hot
   * - R10
     - Precharge started only by a write-back would leave the bitlines low after a read.
     - cell flips after a read
     - Precharge is a level: on whenever no compute window or sense is open and neither
       the write-back level nor the columns' write enable is high. The write enable waits
       for precharge to turn off (R4).
     - delay_line bench, precharge_after_read; macro sequence with a read followed by
       an XOR
   * - R11
     - The delay line's mirror may not settle within two idle cycles after ibias returns.
     - XOR after wake writes 0xFFFF
     - ibias must be on at least C (V_GS + 5 I/g_m) / I before the first cycle that is
       not idle, 51 ns at 10 uA (datasheet, Standby and wake). Idle cycles do not start
       the delay line, so this replaces the plan's rule that ibias returns before sleep
       falls. The deck turns ibias on at that latest time and runs an XOR after two
       idle cycles.
     - standby bench at ff_hot: wake XOR and every cell checked

Review of the fourth landing
----------------------------

The fourth landing was replayed on a clean clone, driven through its pins with a sequence
that no bench contains, and one XOR cycle of the history bench at tt was read node by node.
The column was then frozen for drawing with the changes below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The whole macro, driven as the macro bench drives it, stopped with 'timestep too
       small' on sequences that no bench contained (tt, 3.8 ns after an XOR edge; ss_cold,
       0.9 ns after a read's falling edge), and macro_100 and the standby wake stopped at
       sf_cold and fs_hot in the project's own runs.
     - a user's sequence can hide the circuit at a corner
     - The stop at reset release at sf_cold came from the host's slow edge on the 30
       flops' reset pins, so the macro now buffers rst_n. The later stops followed steps
       accepted across the delay line's snaps, which the truncation test let through
       because ngspice's default chgtol (1e-14 C) is above most device charges here. The
       whole-macro decks run at reltol=1e-3 with chgtol=1e-15. The standby deck also
       needed gmin=1e-15 to find its operating point at ss_cold, and a 1 ns maximum step
       to pass the XOR edge after a long sleep at fs_hot ("Whole-macro transient stops").
       No circuit node was found to be the cause.
     - macro and macro_100 benches at every corner in CI; standby deck at all five
       corners outside CI; `make sequences`, two seeds at every corner outside CI
   * - R13
     - CI took 222 to 284 CPU-minutes, more than a 2-core machine gives in 120 minutes.
     - CI does not land on a small machine
     - reltol=1e-3 with chgtol=1e-15 in place of reltol=1e-4 cut the macro decks by
       about 40%. Holding one node of each preloaded cell cut the operating point of a copy
       of the macro_100 deck from 94 to 39 s. The trim search starts at the corner's likely code,
       walks by the sign of the error, ends its transients at 3.9 ns and sets the trim
       pins by alter instead of reloading the deck. The delay-line bench runs codes 0 to
       6 as one read cycle each, and the sleep switch bench steps at most 0.5 ns through
       its microseconds of sleep. No row, corner or sample was dropped. CI on a clean
       clone of 68f94b4 took 135 CPU-minutes.
     - README, Simulation time, with the CPU of each bench
   * - R14
     - Every latch carried its own pulse stretcher to close the dout hold after sense:
       128 devices in the macro, two 0.15/2 um devices in each column's pitch, and
       0.31 pJ a cycle of gate charge for a delay that is the same in every column. The
       latch and the write driver each formed NOR(AND, NOR) from the same two nets.
     - energy_per_cycle; column area and simulation time
     - One generator in the rows (novrix_dout_hold) takes se and drives the capture and
       capture_n lines through inverter buffers. capture_n is driven from the capture
       line, so the pass gate's PMOS never shuts before its NMOS. The lines shut 1.28 to
       1.68 ns after se falls, never earlier than the stretcher did at any corner. The
       latch's NOR(AND, NOR) serves the write driver. Worst XOR cycle at tt 4.55 pJ, from
       4.77 pJ (energy note, attempt 9).
     - history bench at every corner (dout 1 ns after the next edge); sense bench; macro
       bench at every corner
   * - R15
     - The sense pair's 30-sample runs were made once, outside CI, before the dout hold
       loaded the latch. Rerun, the 0.3 VDD hold at ff_hot drove the sense output to
       0.60 to 0.674 V against half the supply of 0.66 V (hold margin -13.7 to
       +38.5 mV), and the worst sample held only because the window closed first.
     - thin hold at ff_hot over mismatch
     - The firing devices are 1/0.2 um instead of 1/0.13 um: a higher threshold and less
       offset. Over 30 samples at ff_hot the hold margin is 167 to 213 mV, and the switch
       margin at ss_cold 326 to 398 mV ("Sense hold at ff_hot over mismatch"). The hold
       split stays at 0.3 VDD.
     - sense bench rows sense_switch_and_hold_samples and sense_hold_margin_samples, 30
       samples at ss_cold, sf_cold and ff_hot, in CI
   * - R16
     - The specification names the schematic with wire loads for energy and for XOR at
       100 MHz at typical, and the extracted column for the other rows, but both figures
       came from the benches that move to the extracted column once it is drawn.
     - two binding rows from a netlist the specification does not name
     - A command bench of its own, macro_schematic, runs at tt in one transient the
       macro bench's 50 MHz sequence and then four XORs and a read at 100 MHz, on the
       column's schematic. It lists only the leaf cells, so the column keeps its
       schematic there once it is drawn. The 100 MHz XORs write rows that the 50 MHz
       part left holding other words.
     - macro_schematic at tt: energy_per_cycle, energy_stretch, xor_100mhz_typical
   * - R17
     - On the extracted column the sense outputs carried 4.0 fF of wire each, against the
       plan's 1 fF, because they ran down on metal2 between their bitline and se. The
       history bench then gave 12 wrong bits at ss_cold, and with the outputs rerouted the
       whole macro still gave 60 at ss_cold at trim code 6, where the twice-discharged line
       stood at 0.22 V and the outputs reached 0.61 to 0.78 V.
     - function at the slow corner on the drawn column
     - The outputs run down on metal3 (2.56 fF), the sense pair's clear PMOS is 1 um long
       so the clear returns later, and the trim search keeps the nearest code at or below
       half the supply instead of the nearest of either sign, which gives code 7 at
       ss_cold and the outputs 0.94 V ("Sense outputs on the drawn column").
     - macro bench at every corner and history bench on the extracted column in CI;
       column bench in signoff/novrix_column.toml
   * - R18
     - The bitlines' wire in the drawn column is 24 to 25 fF each, three times the 8 fF
       that the schematic estimated, and the trim codes moved from 2 to 4 to 6 and 7. At
       ss_cold, ff_hot and sf_cold the trim uses the top code.
     - no trim range left above the slow and fast corners' codes
     - Open. The schematic macro bench now carries the drawn bitlines' wire (25 fF each)
       instead of the estimate. Drawing the write driver above the latch, so that the
       bitlines no longer pass over the latch, would take off part of the wire; it is not
       done.
     - trim bench at every corner (bitline within 120 mV of half the supply); disturbance
       rows over 30 samples at ss_cold and ff_hot, which search their own codes
   * - R19
     - With the clock held high from power-up through reset, gclk stayed unknown after
       rst_n rose, because the kit's clock gate has no reset on its latch, and a compute
       cut by reset left gclk high.
     - an unknown or stray first edge into the delay line after reset
     - gclk comes from a latch with reset (sg13g2_dllrq_1) and an AND, held low through
       reset ("Compute clock unknown after reset").
     - reset bench (Icarus, five cases from power-up), logic_reset row; macro benches on
       the new gate at every corner

Corner crossings
----------------

The shortest testbench of each block was run once at four crossings of process, supply,
temperature and passives (see "Corner crossings"). The two findings below are open, and the
circuit has not been changed for them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - At ff, 125 C and 1.08 V the parts of the delay line that the leg current does not
       set grow by half, and the 12 um leg of code 0 leaves saturation, so code 7 is only
       2.58 times code 0.
     - misses trim_span at ff_hot_low; bitline_at_wordline_b still met (+3.7 mV)
     - Open. Proposed: a code-0 leg of 15 um with a 3 um switch and the other codes
       spaced again, in stages 2 and 4 ("Delay line at fast process, 125 C and 1.08 V").
     - delay_line at ff_hot_low in the crossings configuration
   * - X2
     - At the same crossing the release path, made of plain gates, slows more than the
       current-starved stage 1, so precharge lasts 0.589 ns.
     - misses precharge_window at ff_hot_low; history and trim still pass
     - Open. Proposed: about 25 ps less from the columns' write enable to pre_n, which
       leaves release near 0.19 ns at ff_hot_wcs.
     - delay_line at ff_hot_low in the crossings configuration
