# Simulator notes

These are the ngspice 45 and OSDI BSIM-CMG behaviours that shaped the benches. Each was met while closing the first loop.

## Aborted runs reported as finished

ngspice stops a transient on "timestep too small" and then goes on through the control block, so a deck's end marker was echoed after an aborted analysis. The run helper (benches/lib/spice.py) now voids any run whose log holds "simulation(s) aborted", "Timestep too small", "Error:" or "no simulations run", besides a missing end marker or a non-zero exit. The ring bench also checks that its waveforms reach the stop time.

## Time step limit

With the OSDI BSIM-CMG model, transients abort with "timestep too small" at or just after switching edges when the largest step is more than a few picoseconds. It was seen on a single long-channel inverter at 10 to 200 ps and on the phase detector at 8 ps and above, with trap and with gear, and none of itl4, trtol, chgtol, abstol or vntol removed it at their values then tried. The benches therefore hold the step to 2 or 3 ps where a ring runs (ring, ten-cycle runs); the settling run, which has no ring, takes 10 ps with chgtol at 1e-16 (below).

Where the step limit sits between 1.5 and 3 ps it moves the CPU time less than the edges do. In the ring deck at ff, band 12 took 146 s of CPU at 1.5 ps and 108 s at 2 ps, with its three level frequencies within 0.003 % (design runs of `ring.run_levels` on the ring bench's band plan, schematic transistors, ff). At tt, bands 0 and 6 at 3 ps gave their frequencies within 0.02 % of the sign-off run's 2 ps figures. The ring deck at ff still stopped at 2 ps in band 0, the fastest, and at 3 ps in band 30, both times 1 to 1.5 ns after a VCTRL step and on the bench's IREF diode (node bref), not at a source corner, so the fastest bands keep 1.5 ps at ff. Band 6 (647 MHz at VMID) and band 30 passed at 2 ps. Every ring run that stops is run again at 1.5 ps.

Larger limits were tried again to cut the CI time, and none held. The ff settling deck, from a band-12 preset with its REF edges as they are (20 ps) or as 200 ps ramps, stopped at 4, 5 and 10 ps with trap and with gear, within the first 20 ns and mostly within the first 40 ps, on the REF driver's middle node, and with that driver taken out on the bench's IREF diode. A band-table run of the ring deck at tt stopped at 4 ps after 6.7 ns on node bref. Those runs are step-bound at their present limits: a ring run writes one point every 3 ps (56603 points for 169.3 ns), and a 60 ns settling run at ff one every 3 ps (20078 points), so their CPU follows their simulated time. Nor does a looser tolerance help there: the same 60 ns settling run at ff with reltol 1e-3 in place of the decks' 1e-4 took 43060 Newton iterations against 43859 on the same 20078 time points, 170 against 169 CPU-s, with every detector error within 0.01 ps, so the decks keep 1e-4.

The settling run did take a larger step once the charge tolerance was tightened. With chgtol 1e-16 in place of ngspice's 1e-14, the ff settling deck (band-12 preset, REF edges of 20 ps, reltol 1e-4) ran 200 ns at a 10 ps limit in 357 CPU-s against 661 at 3 ps, side by side on the same machine, writing 25935 points against about 66700; every REF and FB edge of the two runs agreed within 0.09 ps and VCTRL within 5 µV. At tt and ss the same 200 ns took 230 and 224 CPU-s at 10 ps against 305 and 300 at the former 5 ps (each figure includes an operating point of about 45 s). With chgtol alone, or with gmin, cshunt, abstol, trtol or gear in its place, 10 ps still stopped on the REF driver's middle node within 40 ps; with chgtol, 20 ps stopped after 156 ns and 30 and 50 ps within the first two edges, whether the FB source's tanh had a gain of 20 or 5 and the REF edges 20 or 200 ps. The settling decks of the clean-clone sign-off run of e7be30b, run again from that run's presets with the limit alone changed, stopped at 20 ps at tt after 40 ns and at 30 ps at tt and ss within the first two FB edges. The settling run therefore takes 10 ps with chgtol 1e-16 at every corner, and a run that stops is run once more at 3 ps. Runs of the ring deck gain nothing from it: band 12 at ff over 12 ns wrote 6403 points at 10 ps with chgtol against 6106 at 2 ps without (157 and 114 CPU-s, frequencies within 0.02 %), because the ring always has an edge in flight; and at 10 ps without chgtol, or with reltol 1e-3, it stopped within 0.2 ns on a static code input (b0) or the IREF diode. These runs filled the bench's decks (loop.settle_values with the band-12 ff preset of the loop bench, and the ring deck at band 12 and VMID) with a shorter stop from a scratch script that is not kept.

The ten-cycle runs are edge-bound too: the ring at 500 MHz, the combiner at 4.5 GHz and the output buffer into 50 fF give an edge every few tens of picoseconds. At ff with a 2 ps limit one took about 26 s of CPU a nanosecond on the shared machine, and its operating point about 5 minutes. They were held to 1 ps at ff because a 2 ps limit stopped on the edge of the REF driver, two kit inverters fed from a PWL source with 20 ps ramps, whose breakpoints sit inside the first inverter's switching. The source now ramps over 200 ps, centred on the same time, and the driver still makes the edge the detector sees, with the breakpoints 100 ps away from its switching.

## Saved vectors

A deck that writes a few vectors with wrdata still keeps every node and branch in memory unless it says otherwise. Every deck of the ring and loop benches now lists the vectors it writes in a `save` line before its analysis (branch currents as `vdd#branch`, which wrdata still reads as `i(vdd)`). The kit notes give 9 % less CPU and a quarter of the memory for a ring band run.

Two pairs of runs of the ff settling deck with and without its save line (150 ns and then 100 ns, the bench's preset, one after the other on the shared machine) wrote the same 50192 time points with the same values. The first pair took 494 s with the line and 388 s without, the second 229 s with it and 254 s without. CPU seconds on the loaded machine scatter by a quarter from run to run, so a cut is judged from the simulated time and the step, or from runs made side by side.

## Operating point of the whole loop

The bias block together with the ring or the divider did not reach an operating point within the default DC iteration limits, and ngspice then went on from NaN node voltages. Raising itl1 and itl2 to 1000 fixes it at tt. The whole analog top still failed with the output buffer in it, through gmin stepping, source stepping and the transient operating point, until rshunt was set to 1e9 (1 GΩ from every node to ground). At ff the bias mirrors' idle legs need at least rshunt = 1e10. Every loop deck therefore sets itl1 = itl2 = 1000 and rshunt = 1e9. The shunt draws at most 0.5 nA from VCTRL or the filter capacitor (0.5 V across 1 GΩ), a drift of 12 µV/µs on 42 pF, which is small against the pump's 30 µA.

## Repeated time points

wrdata writes a time point twice at some breakpoints. The waveform reader keeps the later copy and still refuses time that goes backwards.

## Looking at a schematic

xschem writes an SVG of a cell with `xschem -q -x --rcfile xschemrc --svg --plotfile OUT.svg cells/NAME.sch`. ImageMagick's `convert` drops many wires when it turns that SVG into a PNG (outbuf_nand2 and outbuf_dff came out with devices and pins but no wires), which makes a correct drawing look broken. `rsvg-convert -b black OUT.svg -o OUT.png` (Debian's librsvg2-bin) draws every wire.
