# Closed loop

The loop bench (benches/loop.py) proves the loop at one ratio, N = 5, where the output is 4.5 GHz and the ring runs at 500 MHz. It works in three steps at each corner.

## Block runs

The bias, ring and divider are run together on transistors with VCTRL forced through the filter's shunt capacitor (benches/loop_ring.sp). The end codes 0 and 31 are run at VMID first. A ring's period grows about linearly with its bank capacitance, so 1/f is interpolated to the code nearest 500 MHz, and that code and its two neighbours are each run at VCTRL = 0.20, 0.35 and 0.50 V. The band whose frequency at VMID is nearest 500 MHz is kept, with a quadratic fit of f(VCTRL) through its three points. The fit gives the lock voltage and Kvco there. The pump code holds the loop gain Icp·R·Kvco/N at its nominal value (40 µA, 11 kΩ, 150 MHz/V at N = 4), in steps of IREF/4. A last run at the lock voltage gives the time of the first feedback edge after the divider's reset is released, and the reference of the ten-cycle runs is placed on it.

## Settling run

The detector, pump, filter and bias are transistors (benches/loop_settle.sp). The ring and divider are a phase integrator driven by the fitted f(VCTRL), with the feedback edge made by a tanh of the divided phase and buffered by two kit inverters. VCTRL and the filter capacitor start at the lock voltage and the reference comes 1 ns late. The loop is judged locked when each of the last 20 reference cycles has exactly one feedback edge and a phase error under 50 ps.

## Ten-cycle runs

Every analog block is transistors (blocks/ecpll_analog.sp with benches/loop_ten.sp), from the same band, codes and VCTRL, with the clock enabled and TRIM at zero. One run has the reference 1 ns late from its third cycle on, the other has no step. Both must show five ring cycles in every feedback period, and the run without the step five ring cycles in every reference period. The difference of the two runs must be a correction of the right sign: a late reference has to lower VCTRL and move the feedback edges later. Supply power is read from the run without the step, averaged over its last five reference cycles, block by block from separate supply sources.

`locked` is 1 only when the settling run is locked and both ten-cycle checks hold. Each run's CPU time is printed as cpu_NAME_s.

## Scope of the first cut

The ten-cycle runs take about 35 CPU-minutes each at tt, so they run at tt alone. At ss and ff the bench makes its block runs and the settling run and prints their figures, but no `locked` or power figure, and the row for lock at every corner stays open.

## Design failures met

- The first ten-cycle decks found no operating point, and ngspice went on from NaN node voltages. The output buffer in the whole top was the cause. Setting rshunt to 1e9 fixed it (see the simulator notes).
- The first band search copied the start-up sequencer's binary search, six ring runs one after the other, about 11 CPU-minutes before any loop run could start. The interpolated pick needs two rounds of parallel runs.
