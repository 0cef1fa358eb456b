# Divider

The divider counts the ring clock (CKDIV, on pin CK) down to FB at the reference rate. It is a synchronous three-bit shift counter with one feedback gate, clocked by static master-slave flip-flops, plus a fourth flip-flop that re-times RSTB into the CK domain. Everything is schematic transistors on the PDK's low-threshold devices at minimum length.

## Ports

| Pin | Dir | Function |
|---|---|---|
| CK | in | ring clock, 300 to 720 MHz at tt |
| RSTB | in | reset, active low, from the logic in the REF domain |
| NSEL0, NSEL1 | in | ratio select: 0 gives 3, 1 gives 4, 2 gives 5 (3 also gives 5) |
| FB | out | one rising edge every N CK cycles, to the PFD |
| VDD, VSS | supply | |

## Counter

The three counter flip-flops form a shift register (Q0 to Q1 to Q2), and only the first stage has real next-state logic:

    D0 = not(Q1 or RUNN or Q0.SEL3 or Q2.NSEL1)
    D1 = Q0.RUN
    D2 = Q1.RUN

SEL3 is the NOR of NSEL0 and NSEL1, and RUN/RUNN are the re-timed reset. The select terms change the feedback tap, so one gate (divider_next) covers all three ratios. Starting from all zeros, Q0 runs as follows.

| N | Q0 over one FB period | FB high time |
|---|---|---|
| 3 | 1 0 0 | 1 CK period |
| 4 | 1 1 0 0 | 2 CK periods |
| 5 | 1 1 0 0 0 | 2 CK periods |

FB is Q0, taken through an inverter from the flip-flop's QN output so the PFD input and its wire do not load the counter. Unused states of each sequence fall into the loop within three cycles, and reset clears all of them anyway.

The flip-flop (divider_dff) is a transmission-gate master-slave latch pair with weak keepers, so it holds state at any clock rate. CK enters through a single 3-fin inverter (divider_ckin), which is the only load the block puts on the ring tap. Its output CKN drives a 4-fin inverter for CKP, and the pair clocks all four flip-flops. CKP trails CKN by one inverter delay, which briefly leaves the slave open while the master is still closing. Every D input therefore sits behind at least a flip-flop output stage and one gate, which is more than that delay. This is also why D1 and D2 are gated with RUN through a NOR rather than wired straight from Q0 and Q1.

## Reset and release

RSTB comes from the logic on a REF edge and can change anywhere in the CK cycle. It is sampled by its own flip-flop first, so the counter only ever sees a reset that changes just after a CK edge.

While RUN is low, D0, D1 and D2 are all forced low, so the counter is at 000 and FB is low after the second CK edge following the fall of RSTB. Note that FB can still rise once, on the first CK edge after RSTB falls, because that edge samples the counter before the reset has reached it. RSTB must be held low for at least two CK cycles.

After RSTB rises, FB rises on exactly the second CK rising edge at the CK pin, one flip-flop and inverter delay after it. Counting from the RSTB edge, edge 1 sets RUN and edge 2 loads a 1 into Q0. Every following FB rising edge comes N CK edges after the previous one. For example, at N = 4 with RSTB rising between CK edges k and k+1, FB rises after edges k+2, k+6, k+10 and so on. The only exception is an RSTB edge that lands in the last few picoseconds before a CK rising edge, where the count can be 3 instead of 2 (see the release window below).

## Sizes

Data-path devices are 1 fin, since every internal net carries only a gate or two and 0.15 fF of wire. The flip-flop's Q inverter is 2 fins because Q drives two gates and a wire. The next-state gate has a four-high PMOS stack, and its 2-fin devices still settle in a small fraction of a cycle at ss. The FB inverter is 2 fins for the PFD input (1 fF plus 0.15 fF of wire), so FB keeps sharp edges at ss.

The leaf cells are xschem schematics drawn with wires. The flip-flop (divider_dff) has its forward path in the upper row and the two keeper loops and the Q inverter in the lower row, with CKN on a rail along the top and CKP along the bottom.

## Results

The development decks design/divider_tb.sp and divider_cin.sp run with `python3 design/devrun.py`. divider_tb.sp drives CK from a 20 ps edge pulse through a 4-fin kit inverter and RSTB from a PWL source through a 2-fin inverter, loads FB with 1 fF plus 0.15 fF, and releases RSTB twice at set phases of the clock with RSTB low for several cycles between. It was run at tt (300, 500 and 720 MHz), ss (800 and 1200 MHz) and ff (1200 MHz) at every ratio, with trap and a 2 ps step limit, in 43 to 141 s of CPU a run. divider_cin.sp drives the divider and a dummy (divider_ckin followed by divider_clkbuf) from identical inverters at 500 MHz, tt. Both decks write waveforms only. The ratio, release count, delays, edges, power and the release window were read from them by analysis scripts that were not kept, so those figures are no longer given here.

What they showed, and what the design relies on: FB has exactly N CK periods at every ratio and corner, the first FB edge comes on the second CK edge after the release, no FB edge appears while reset is held, and the divider's power is far below its budget. The dummy of divider_ckin and divider_clkbuf loads the driver as the divider does, so that pair is the dummy used on the other ring nodes.

### Release window

The release count was also run at tt, 720 MHz and N = 3 with RSTB rising at set offsets from a CK rising edge, about 50 s of CPU a run. The re-timing flip-flop samples RSTB a few picoseconds ahead of the CK edge at the pin. An RSTB edge that arrives after the sampling point but before the CK crossing misses that edge while the edge is still counted, so the count becomes 3 instead of 2. A loop bench that presets its phase should therefore keep RSTB more than a few picoseconds clear of the CK rising edge, or accept one CK period of uncertainty in the first FB edge. An edge landing right on the sampling point can leave the flip-flop metastable. It then has a whole CK period to resolve before the counter uses RUN, which was not simulated.

## Design failures

- The first bench deck put `tran` in the control block with a parameter expression for the stop time, which ngspice does not evaluate there, so the run stopped with "TSTOP is invalid". The analysis now sits on a `.tran` card, where parameters are evaluated.
- The first reading of the bench flagged an FB edge about one CK period after RSTB fell, as if reset had not held. The cause was the one-cycle latency of the re-timing flip-flop, which is expected. The held-reset test now starts at the second CK edge after RSTB falls, and the rule is given above under reset and release.
- The first release-window runs at 720 MHz put RSTB hundreds of picoseconds away from the intended CK edge, because the 5 ns lead-in of the bench is not a whole number of CK periods there. The first release now starts on a whole period of the clock source.
