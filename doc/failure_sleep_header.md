# Periphery header: droop and off current

## Failure

The periphery header was to hold vddp within 50 mV of vdd at the 3 mA peak of the clock edges, and to leak no more than 0.15 uA at ff_hot. No single sg13_lv PMOS meets both. The table gives the kit's figures for one device, with 50 mV across it at ss_cold (1.08 V, -40 C) and fully off at ff_hot (1.32 V, 125 C).

| Header | On current at 50 mV, ss_cold | Off current, ff_hot | Width for 3 mA | Off current at that width |
|---|---|---|---|---|
| L = 0.2 um | 13.2 uA/um | 3.19 nA/um | 227 um | 0.72 uA |
| L = 0.3 um | 9.7 uA/um | 1.87 nA/um | 309 um | 0.58 uA |
| L = 0.5 um | 6.4 uA/um | 1.23 nA/um | 469 um | 0.58 uA |
| two in series, L = 0.2 um | 5.6 uA/um of each device | 0.65 nA/um of each device | 2 x 536 um | 0.35 uA |

A header sized for the droop at DC would take the macro's standby current past its 1 uA limit, with the array's 0.35 uA and the clamps' 0.1 uA added.

## Fix

The header is sized for its off current, and the edge spikes are carried by a MOS capacitor on vddp. The header is one PMOS of 80 um (8 fingers) at L = 0.3 um, whose ratio of on to off current is the best of the single devices above. The capacitor is an NMOS of 20/10 um with its gate on vddp, 2.5 pF at tt. Its gate leaks about 80 nA while awake at tt, and nothing in sleep, because vddp then collapses.

The sleep-switch testbench (benches/sleep_switch.sp) loads vddp with 2 pF and 100 kOhm for the rest of the periphery, a steady 3 mA, and a 3 mA spike of 0.2 ns at its base.

| Corner | Droop at 3 mA steady | Droop on the spike | Header off current |
|---|---|---|---|
| tt | 205 mV | 49 mV | 0.5 nA |
| ss_cold | 243 mV | 50 mV | 0.01 nA |
| ff_hot | 190 mV | 48 mV | 150 nA |
| sf_cold | 198 mV | 48 mV | 0.07 nA |
| fs_hot | 222 mV | 50 mV | 33 nA |

## Remaining risk

The steady droop is about 200 mV, so the design relies on the periphery drawing 3 mA only in short spikes. The energy budget puts its average current below 0.15 mA at 50 MHz, which the header carries with about 10 mV of droop. A whole-macro run must confirm the droop at the clock edges with the real periphery in place of the bench load. A wider header buys droop at the cost of standby current, at the rates in the first table.
