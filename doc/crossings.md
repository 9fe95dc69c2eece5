# Corner crossings

The sign-off corners pair slow process with low supply and cold, and fast process with high supply and hot, and move the kit's passives with the transistors. The crossings pair them the other way. Each block's shortest testbench is run once at four crossing corners, outside CI, and held to the same rows and limits as in the project's own configuration. Every figure comes from the schematic, with nominal devices except in the mismatch table.

| Corner | Process | VDD | Temperature | res, cap, hbt |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 125 C | bcs |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 125 C | wcs |

The configuration is `benches/crossings/crossings.toml`. It lies outside `signoff/` so that CI does not run it. Its library and simulator settings are copies of the project's, so they must follow any change there. Run it with

```
make crossings
make crossings CROSSING_BENCHES="write_trip sense"
```

which rebuilds the cell netlists and runs `signoff sim` on the chosen testbenches, three at a time, into `build/signoff/crossings`.

| Block | Testbench |
|---|---|
| Bitcell | write_trip |
| Sense pair | sense |
| Decoder | decoder |
| Word-line driver | wordline_driver |
| Sleep switch | sleep_switch |
| Delay line | delay_line |
| Latch with column | history |
| Column with delay line | trim |

## Results

Every testbench was run once at all four crossings on 2026-12-21. Two rows of the delay line missed at ff_hot_low, and every other row was met.

| Row | Limit | ss_cold_high | ff_hot_low | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| write_trip_hot (mV) | at least 220 | 426.8 | 286.7 | 378.8 | 322.7 |
| write_trip_cold (mV) | at least 60 | 233.2 | 253.3 | 161.2 | 337.3 |
| sense_switch_and_hold (bits) | 0 | 0 | 0 | 0 | 0 |
| decoder_function (outputs) | 0 | 0 | 0 | 0 | 0 |
| wordline_pulse_match (%) | at most 5 | 0.00003 | 0.0011 | 0.00003 | 0.0005 |
| array_source_in_sleep (mV) | 200 to 350 | 226.8 | 249.9 | 302.7 | 225.4 |
| sleep_clamps (states) | 0 | 0 | 0 | 0 | 0 |
| trim_span | at least 2.8 | 3.14 | **2.58, missed** | 2.91 | 2.89 |
| pulse_match (%) | at most 5 | 0.59 | 0.83 | 1.21 | 0.93 |
| precharge_window (ns) | at least 0.6 | 0.729 | **0.589, missed** | 0.765 | 0.620 |
| release_window (ns) | at least 0.1 | 0.285 | 0.299 | 0.471 | 0.220 |
| sense_window (ns) | at most 0.4 | 0.319 | 0.248 | 0.392 | 0.229 |
| compute_end (ns) | at most 4.0 | 2.967 | 2.512 | 3.982 | 2.187 |
| no_stray_pulse (V) | at most 0.1 | 0.00001 | 0.00003 | 0.00001 | 0.00003 |
| latch_history (bits) | 0 | 0 | 0 | 0 | 0 |
| bitline_at_wordline_b (mV) | -120 to 120 | -19.0 (code 2) | +3.7 (code 3) | +38.9 (code 2) | +20.9 (code 3) |

Both misses come from the supply. With fast devices at 125 C and 1.08 V, the parts of the delay line that are plain gates slow much more than its current-starved ramps, which compresses the trim codes and starts precharge late. The circuit has not been changed. The cause and a proposed fix are in "Delay line at fast process, 125 C and 1.08 V". The trim itself still centred the bitline at ff_hot_low, and the history testbench found no wrong bit there.

Several other figures are thin. At ss_cold_bcs the end of sense at code 7 is 18 ps inside its 4.0 ns limit and the sense window 8 ps inside its 0.4 ns limit. At ff_hot_wcs the sense output on the 0.3 VDD hold case rose to 0.631 V, 28 mV below half the supply, and the latch held. The same case gives 27 mV at ff_hot, so the passives do not move it. The periphery supply of the sleep-switch testbench drooped 255 mV under its steady 3 mA load at ff_hot_low and 243 mV at ss_cold_bcs. That droop has no row, and its limits are discussed in "Periphery header: droop and off current".

The delay line and the latch were being revised while these runs were made. The sense testbench was run on two revisions of the latch and gave the same figures on both. The delay_line, history and trim testbenches were run once, on schematics that had been left unchanged for 20 minutes.

## Write trip with mismatch

The configuration also holds the bitcell's write trip over 30 fixed-seed mismatch samples at the three crossings where it is thinnest, with mean less 3 sigma as its row. The figure is half the supply less the higher of the cell's two trips at ff_hot_low, and the lower of the two trips at the slow crossings.

| Corner | Figure | Limit | Worst sample | Mean | Sigma | Mean less 3 sigma |
|---|---|---|---|---|---|---|
| ff_hot_low | trip_below_half_mv | at least 220 | 250.7 | 282.4 | 18.0 | 228.6 |
| ss_cold_bcs | trip_mv | at least 60 | 105.2 | 148.8 | 19.0 | 91.8 |
| ss_cold_high | trip_mv | at least 60 | 177.2 | 220.1 | 19.6 | 161.5 |

The 3 sigma figure at ff_hot_low keeps only 8.6 mV of margin. A bitcell change that raises the trip point must be checked there as well as at fs_hot.

## Simulation time

The table gives the elapsed time that ngspice reported, summed over the four crossings, with up to three runs sharing the machine. The whole set took about 47 CPU-minutes of user time.

| Testbench | Elapsed, four runs | Longest run |
|---|---|---|
| delay_line | 1672 s | 460 s |
| sleep_switch | 479 s | 127 s |
| history | 396 s | 105 s |
| trim | 280 s | 83 s |
| decoder | 115 s | 33 s |
| wordline_driver | 32 s | 10 s |
| sense | 15 s | 5 s |
| write_trip | 3 s | 1 s |

The 90 mismatch runs of the write trip took 69 s.
