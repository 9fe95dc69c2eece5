# Bitcell write trip too high at fs_hot

## Failure

With minimum pull-ups (0.15/0.2 um) against the 0.2/0.13 um access device, the bitline level that flips a cell with its word line open was 611 mV at fs_hot and 609 mV at ff_hot (DC sweep of one cell, schematic, nominal devices). The plan allows at most 0.5 VDD - 220 mV, 440 mV at 1.32 V. Cell B of a compute sits on a bitline near half the supply, so such a cell would be written by the compute itself.

## Fix

The pull-ups were widened to 0.75/0.2 um, which moves the trip to 365 mV at fs_hot and 337 mV at ff_hot and keeps it at 141 mV at sf_cold against a floor of 60 mV. The write_trip bench holds both ends as rows of the project's own configuration. Over 30 mismatch samples the worst trip was 254.7 mV below half the supply at fs_hot and 83.2 mV at sf_cold, and mean less 3 sigma 236.1 mV and 71.1 mV (write_trip bench, schematic, rows write_trip_hot_samples, write_trip_hot_3sigma, write_trip_cold_samples and write_trip_cold_3sigma).

The pull-ups later moved onto a per-column array supply behind a 6/0.2 um header (design note Standby leakage at ff_hot). The header's resistance moved the trip 20 mV toward half the supply at fs_hot, so the pull-ups were widened to 0.8/0.2 um. Over 30 samples the worst trip is now 248.7 mV below half the supply at fs_hot (mean less 3 sigma 230.7 mV), 274.7 mV at ff_hot (256.9 mV) and 89.2 mV at sf_cold (76.7 mV), from the write_trip bench on the schematic.
