# Source-bias clamp on vssa

## Failure

In sleep, vssa must settle between 0.2 V and 0.35 V at every corner with 0.5 uA of array leakage flowing into it. A diode-connected NMOS cannot do this. At 0.3 V a 1/0.13 um diode carries 0.2 nA at ss_cold and 1.19 uA at ff_hot, a spread of about 6000 times, so its voltage at a fixed current moves by much more than the 0.15 V window. The footer adds to the spread, because at ff_hot its 56 um leak about 0.3 uA at 0.3 V while at the cold corners they leak almost nothing.

## Fix

The clamp is a long NMOS channel held in triode by the buffered sleep signal: three devices of 0.15/9.3 um in series from vssa to vss, with their gates at vdd in sleep. Its conductance depends on mobility times gate overdrive. At the cold corners the mobility is high and the overdrive low, and at the hot corners the reverse, so the two nearly cancel. A 0.15/10 um device carries between 0.97 and 1.46 uA at 0.3 V over the five corners. The clamp is off while awake, because the footer then holds vssa near ground.

| Corner | vssa in sleep, 0.5 uA load |
|---|---|
| tt | 327 mV |
| ss_cold | 303 mV |
| ff_hot | 225 mV |
| sf_cold | 276 mV |
| fs_hot | 317 mV |

ff_hot is the low end because the footer's leakage takes part of the load current there.

## Caveat

The clamp behaves as a resistor of about 0.65 MOhm, so vssa follows the array's leakage. A real array leaks far less than 0.5 uA at the cold corners, where vssa will sit near ground, which costs nothing. At ff_hot the array's leakage falls as vssa rises, which keeps vssa from running away.

With the cells' pull-ups on the per-column array supply, the array draws far less than 0.5 uA in sleep, and in the standby testbench vssa settles at 188.5 mV at ff_hot, below the 200 mV that the load of 0.5 uA gives here. The cells then keep more voltage across them, so the lower vssa costs retention nothing, and the sleep switch testbench still judges the clamp with its 0.5 uA stand-in load.
