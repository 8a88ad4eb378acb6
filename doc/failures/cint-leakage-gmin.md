# Reset-switch leakage read as 0.6 pA at every corner

## Symptom
The leakage probes in the integrator_block bench, with the reset open and WE at 0.605 V, gave
606 fA at tt, 605 fA at ss_cold and 738 fA at ff_hot. A value that barely moves with process and
temperature does not look like junction or subthreshold leakage.

## Cause
ngspice places gmin (1 pS by default) across every device junction. At 0.6 V that alone carries
0.6 pA, far more than the small NMOS switch leaks.

## Fix
The integrator_block bench sets gmin to 1e-15. The leakage from the reset switch into WE then
reads -1.8 fA at tt, -0.6 fA at ss_cold and -133 fA at ff_hot (a current drawn out of WE), and is
the same with VOUT at 0.30 V or 1.27 V. Any bench that measures leakage into WE needs the same
option, or the default gmin will dominate its figure.
