# Pattern stopped on a cell flip

## Symptom
With 23 cycles and the control wire loads, the pattern at ss_cold stopped at 293 ns with "timestep too small" on xdut.xarray.xcell_0_0.q. That is cycle 12, where port B writes FF into row 0 while port A writes row 6.

## Cause
The cell's regenerative flip under reltol=1e-3 left the Gear integrator rejecting steps down to 1e-22 s. The circuit itself flips cleanly; the same deck with a tighter tolerance runs through.

## Fix
The pattern deck uses reltol=5e-4 (scripts/pattern.py). Two variants were run by hand on the ss_cold deck: reltol=5e-4 took 12.5 CPU minutes, and reltol=1e-3 with gmin=1e-15 and a 0.1 ns step took 11.4. Both gave 0 errors and dV at SAE within 5 mV of each other. We kept the tighter tolerance, the change the kit notes point to, rather than a larger gmin that adds a conductance to every node.
