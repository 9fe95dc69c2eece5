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
     - Each skewed inverter returns its NMOS source to the opposite bitline through the
       sense enable. Its low level is that bitline's, so the latch input is skewed high,
       which a CMOS stage can do only up to VDD - abs(Vtp). Still open at ss_cold and
       sf_cold, and thin at tt.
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
       least 60 mV at sf_cold. Pull-ups of 0.75/0.2 um place the trip at 365 mV at
       fs_hot and 141 mV at sf_cold (schematic, nominal devices).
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
     - Two PMOS in series pull each sense output high, one gated by sense enable and
       one by a late copy of it, so the reset stops as sensing starts and starts only
       after the latch has closed.
     - macro sequence reads a 1 and then computes 1 XOR 0 in the same columns
   * - 12
     - Write drivers with PMOS pull-ups on the switched supply would feed that supply
       backwards from the precharged bitlines in sleep.
     - blocks standby_leakage
     - The write drivers have no pull-up. Precharge on the ungated supply restores both
       bitlines after sense, and the driver pulls one line low during write-back.
     - standby bench
