# Simulator notes

These are the ngspice 45 and OSDI BSIM-CMG behaviours that shaped the benches. Each was met while closing the first loop.

## Aborted runs reported as finished

ngspice stops a transient on "timestep too small" and then goes on through the control block, so a deck's end marker was echoed after an aborted analysis. The run helper (benches/spice.py) now voids any run whose log holds "simulation(s) aborted", "Timestep too small", "Error:" or "no simulations run", besides a missing end marker or a non-zero exit. The ring bench also checks that its waveforms reach the stop time.

## Time step limit

With the OSDI BSIM-CMG model, transients abort with "timestep too small" at or just after switching edges when the largest step is more than a few picoseconds. It was seen on a single long-channel inverter at 10 to 200 ps and on the phase detector at 8 ps and above, with trap and with gear, and none of itl4, trtol, chgtol, abstol or vntol removed it. The benches therefore hold the step to 2 ps (ring, ten-cycle runs) or 5 ps (settling run). This sets most of the CPU time of the loop bench.

## Operating point of the whole loop

The bias block together with the ring or the divider did not reach an operating point within the default DC iteration limits, and ngspice then went on from NaN node voltages. Raising itl1 and itl2 to 1000 fixes it at tt. The whole analog top still failed with the output buffer in it, through gmin stepping, source stepping and the transient operating point, until rshunt was set to 1e9 (1 GΩ from every node to ground). At ff the bias mirrors' idle legs need at least rshunt = 1e10. Every loop deck therefore sets itl1 = itl2 = 1000 and rshunt = 1e9. The shunt draws at most 0.5 nA from VCTRL or the filter capacitor (0.5 V across 1 GΩ), a drift of 12 µV/µs on 42 pF, which is small against the pump's 30 µA.

## Repeated time points

wrdata writes a time point twice at some breakpoints. The waveform reader keeps the later copy and still refuses time that goes backwards.
