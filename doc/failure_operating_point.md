# Operating point at ss_cold

## Failure

At ss_cold the column deck's operating point failed ('Transient op failed, timestep too small') for some trim codes, so the trim search stopped with no code. Tightening reltol from 1e-3 to 1e-4 let code 3 converge but not code 4.

## Fix

The column decks and the macro deck add a shunt of 1 Tohm from every node (.options rshunt=1e12). Every code then converged at ss_cold. The shunt draws about 1 pA per volt from a node, so it does not move any measured figure. The standby deck does not use it, because its figure is a leakage current.

## Mismatch samples at ss_cold

With 1 Tohm, the disturbance deck's operating point still failed in two of the 30 mismatch samples at ss_cold (samples 28 and 30), each for one trim code, and the run gave no figure. The direct Newton iteration of these decks ends in NaN from a zero start, so every operating point relies on gmin stepping, and in those two samples gmin stepping and source stepping both failed. KLU alone let sample 28 converge but not sample 30.

The column decks now use a shunt of 10 Gohm and KLU (.options rshunt=1e10 klu). Both samples converged for every code, in about 13 s of CPU against 53 s for the failing attempt. The shunt draws 60 pA at half the supply, which moves a bitline by well under 1 mV in the 2 ns that it floats at ss_cold, and a 1 fF node's time constant through it is 10 us. The macro deck keeps 1 Tohm, because its energy figure would count the shunts' current.

## Timestep at ff_hot

The eight-cycle macro deck stopped at ff_hot with 'timestep too small' at 47.1 ns, in the third cycle, with a 0.5 ns maximum step. The node that ngspice named was in the bench's clock buffer and was not moving. The only nodes in transition were those of the latches' dout hold in all 16 columns, where the delayed sense enable closes the pass gate and the keeper takes over. The same deck ran through with a 0.25 ns maximum step (0 errors), with a 1e-17 F shunt capacitor on every node, and with reltol 5e-4, and it stopped at the same time with a 0.05 ns print step. Halving the maximum step cost 4% more CPU at tt, the least of the three, so the macro decks now step at most 0.25 ns at every corner. The energy at tt moved from 4.73 to 4.77 pJ with it.

## Operating point by transient

The macro deck's operating point takes about two minutes of CPU at tt, most of it in gmin stepping. ngspice can find it by a transient instead (`optran 0 0 0 1n 200n 0`, 200 ns with the sources at their values at 0 s). This reached the same node voltages except in bistable and floating nodes (the dout hold latches came up in the other state, and some stack nodes between two off devices) in a fifth of the CPU time. The transient that followed then stopped at tt with 'timestep too small' at 7.7 ns, again as the dout hold closed in all 16 columns, and with a 1e-17 F shunt capacitor on every node the transient operating point itself failed. The macro decks therefore keep gmin stepping.
