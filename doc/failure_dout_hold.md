# dout hold that closed before the latches settled

## Failure

dout used to be decoded from the AND and NOR latches through the registered read select, so in the idle or write cycle after a read it fell to the XOR of a complementary pair. A pass-gate latch was added after the read select, open while sense enable is high and shut one inverter after it. In the history bench at tt it kept the value from before sense in the column whose AND latch had to rise: the XOR output fell 45 ps before sense enable, but the read-select gate's output was still rising when the pass gate shut.

At ss_cold the set latch itself settles after sense enable has fallen. Sense enable rose at 3.76 ns, the sense output crossed half the supply at 4.00 ns, sense enable fell at 4.16 ns, the AND latch's output rose at 4.30 ns and the read-select output at 4.49 ns. Two changes did not hold it:

- A plain keeper of 0.15/0.5 um was nearly as strong as the read-select gate through the pass gate, and the held node stopped at 0.48 V at tt.
- Slow inverters of L = 1 um in the delay to the pass gate swallowed the 0.4 ns sense pulse, so the pass gate never opened.

## Fix

The pass gate was first driven by a pulse stretcher of four inverters in each latch, in which every rising edge passes quickly and every falling edge is slowed by one device of 0.15/2 um. It shut about 1.3 ns after sense enable fell at ss_cold, well before the next clock edge can change the read select. The keeper is clocked and is switched on only as the pass gate shuts, so it never fights the read-select gate. dout is now taken when sense has settled and holds through idle and write cycles until the next compute's sense.

The same delay was made 16 times over, so the stretcher now sits once in the rows (novrix_dout_hold) and reaches the latches on the capture and capture_n lines. The lines shut 1.28 to 1.68 ns after se falls over the five corners (history bench, schematic), never earlier than the latch's own stretcher did, and the PMOS of the pass gate shuts after its NMOS, because a PMOS that shuts first leaves a rising held node to the NMOS alone, which stalled at 0.55 V at ss_cold (design note Energy per XOR cycle over 4 pJ, attempt 5).

The history bench checks dout after each of its four XORs, across the next edge and latch clear.
