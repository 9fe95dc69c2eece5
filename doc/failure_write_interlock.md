# Word line D opened before the write drivers

## Failure

Precharge and the write drivers were interlocked so that neither conducts while the other does. The columns' write enable waits for precharge to go off, and precharge stays off until that enable has fallen. In the first cut, word line D still came from the delay line's write-back level, one replica driver ahead of the columns' write enable. In the history bench at tt the cell of row D opened onto a floating bitline pair and discharged its high line before the driver pulled the other line low, so both lines ended near 0 V, and no XOR result was stored in either column.

## Fix

The word-line drivers take the columns' write enable instead of the delay line's level, so word line D opens one driver delay after the write drivers, onto a driven pair. At the end of the write-back word line D and precharge both follow the write enable's fall through one driver.

## Precharge held off through the write-back

Holding precharge off from word line A until the write-back of an XOR cycle, to save recharging bitlines that the write-back drives again, was tried next and dropped. The write drivers only pull down, so the line that must stay high is the one precharge restored after sense. With precharge held off that line stayed at the 0.05 V that the two word-line pulses had left, and the write failed.
