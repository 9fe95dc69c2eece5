# Operating point at ss_cold

## Failure

At ss_cold the column deck's operating point failed ('Transient op failed, timestep too small') for some trim codes, so the trim search stopped with no code. Tightening reltol from 1e-3 to 1e-4 let code 3 converge but not code 4.

## Fix

The column decks and the macro deck add a shunt of 1 Tohm from every node (.options rshunt=1e12). Every code then converged at ss_cold. The shunt draws about 1 pA per volt from a node, so it does not move any measured figure. The standby deck does not use it, because its figure is a leakage current.
