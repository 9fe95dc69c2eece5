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

## Attempts

1. The delay line's sense-enable, precharge and write-back chains had been sized for 60 to 80 fF of load, but each drives only the input of one replica driver. They were cut to inverters of 0.3 to 0.8 um. In the delay-line bench at tt the delay line's own charge over an XOR cycle fell from 0.975 pC to 0.610 pC, about 0.44 pJ. This change is kept.
2. Precharge was held off from word line A to the end of the write-back in XOR cycles, so that the bitlines were not charged after sense only to be driven again. The write drivers only pull down, and the line that must stay high was left at the 0.05 V that the two pulses had left, so the write failed in the history bench. It was dropped.
3. The bias was halved to 5 uA with the mirror's reference device halved, so that every leg kept its current. The legs then ran about 4% faster than with 10 uA (the narrower reference device sits at a different threshold), and the trim span fell to 2.78 at tt and 2.73 at ss_cold against at least 2.8. It was dropped until the trim legs are spaced again.

## Next

The rows need about 0.8 pJ less. The delay line's current-starved stages and their detector inverters, the replica drivers (sized as word-line drivers) and the two swings of pre_n in each XOR cycle are the places to look, and the column periphery's latch and write-driver logic switch in every column on every cycle.
