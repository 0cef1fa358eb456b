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

After RSTB rises, FB rises on exactly the second CK rising edge at the CK pin, about 42 ps after it at tt. Counting from the RSTB edge, edge 1 sets RUN and edge 2 loads a 1 into Q0. Every following FB rising edge comes N CK edges after the previous one. For example, at N = 4 with RSTB rising between CK edges k and k+1, FB rises after edges k+2, k+6, k+10 and so on. The only exception is an RSTB edge that lands in the last few picoseconds before a CK rising edge, where the count can be 3 instead of 2 (see the release window below).

## Sizes

Data-path devices are 1 fin, since every internal net carries only a gate or two and 0.15 fF of wire. The flip-flop's Q inverter is 2 fins because Q drives two gates and a wire. The next-state gate has a four-high PMOS stack, and its 2-fin devices still settle in a small fraction of a cycle at ss. The FB inverter is 2 fins for the PFD input (1 fF plus 0.15 fF of wire), which gives edges of 17 ps or less at ss.

The leaf cells are xschem schematics drawn with wires. The flip-flop (divider_dff) has its forward path in the upper row and the two keeper loops and the Q inverter in the lower row, with CKN on a rail along the top and CKP along the bottom.

## Results

All figures come from schematic transistors in benches/divider_tb.sp. The bench drives CK from a 20 ps edge pulse through a 4-fin kit inverter and RSTB from a PWL source through a 2-fin inverter, and loads FB with 1 fF plus 0.15 fF. Each run releases RSTB twice, at PHASE1 and PHASE2 of a period after a rising edge of the clock source (0.37 and 0.71 here), with RSTB low for several cycles between. The ratio, release count, FB high time and delays are from 50 % crossings, and power is the mean of the divider supply over whole FB periods after the second release. The trap method was used with a maximum step of 2 ps.

| Corner | CK (MHz) | N | FB/CK period | CK edges to first FB | FB high (CK periods) | FB rise delay from CK (ps) | FB 20-80 % rise/fall (ps) | Power (uW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 300 | 3 | 3.0000 | 2 | 1.00 | 42.3 | 10.2 / 8.7 | 0.9 | 96 |
| tt | 300 | 4 | 4.0000 | 2 | 2.00 | 42.3 | 10.2 / 8.7 | 0.8 | 112 |
| tt | 300 | 5 | 5.0000 | 2 | 2.00 | 42.3 | 10.2 / 8.7 | 0.7 | 141 |
| tt | 500 | 3 | 3.0000 | 2 | 1.00 | 42.3 | 10.2 / 8.7 | 1.5 | 79 |
| tt | 500 | 4 | 4.0000 | 2 | 2.00 | 42.3 | 10.2 / 8.7 | 1.3 | 98 |
| tt | 500 | 5 | 5.0000 | 2 | 2.00 | 42.3 | 10.2 / 8.7 | 1.2 | 106 |
| tt | 720 | 3 | 3.0000 | 2 | 1.00 | 42.3 | 10.2 / 8.7 | 2.2 | 54 |
| tt | 720 | 4 | 4.0000 | 2 | 2.00 | 42.3 | 10.2 / 8.7 | 1.9 | 59 |
| tt | 720 | 5 | 5.0000 | 2 | 2.00 | 42.3 | 10.2 / 8.7 | 1.7 | 72 |
| ss | 800 | 3 | 3.0000 | 2 | 1.00 | 58.4 | 16.5 / 13.3 | 2.4 | 62 |
| ss | 800 | 4 | 4.0000 | 2 | 2.00 | 58.4 | 16.5 / 13.3 | 2.0 | 78 |
| ss | 800 | 5 | 5.0000 | 2 | 2.00 | 58.4 | 16.5 / 13.3 | 1.8 | 80 |
| ss | 1200 | 5 | 5.0000 | 2 | 2.00 | 58.4 | 16.5 / 13.3 | 2.6 | 53 |
| ff | 1200 | 3 | 3.0000 | 2 | 1.00 | 31.7 | 6.6 / 6.0 | 4.3 | 43 |
| ff | 1200 | 4 | 4.0000 | 2 | 2.00 | 31.8 | 6.6 / 5.9 | 3.7 | 48 |
| ff | 1200 | 5 | 5.0000 | 2 | 2.00 | 31.8 | 6.6 / 5.9 | 3.2 | 60 |

Each row covers six or seven FB periods and two releases, and no FB edge appeared between the second CK edge after RSTB fell and its release. At 500 MHz and tt the divider draws 1.2 to 1.5 uW, against 0.5 mW in the power budget. The ss run at 1200 MHz shows margin above 800 MHz, and the ff runs at 1200 MHz stand for the fastest band. A repeat of tt, 720 MHz, N = 5 with a 1 ps maximum step (with the releases at other phases) gave 42.1 ps of delay, 10.1 / 8.6 ps edges and the same count, ratio and power (171 s CPU).

Every other ring node is meant to carry a dummy of the CK input. benches/divider_cin.sp drives the divider and a dummy made of divider_ckin followed by divider_clkbuf from identical 4-fin inverters at 500 MHz, tt. Both load the driver by 0.33 fF over its bare output, and their CK edges agree within 0.01 ps (31 s CPU), so that pair is the dummy to use.

### Release window

The release count was measured at tt, 720 MHz and N = 3 with RSTB rising at set offsets from a CK rising edge (50 % crossings at the pins, about 50 s CPU a run). The re-timing flip-flop samples RSTB between 2.5 ps and 0.5 ps ahead of the CK edge at the pin. An RSTB edge that arrives after the sampling point but before the CK crossing misses that edge while the edge is still counted, so the count becomes 3.

| RSTB rise relative to CK rise (ps) | CK edges to first FB |
|---|---|
| -8.5 | 2 |
| -6.5 | 2 |
| -4.5 | 2 |
| -2.5 | 2 |
| -0.5 | 3 |
| 1.5 | 2 |
| 9.8 to 29.6 | 2 |

A loop bench that presets its phase should therefore keep RSTB more than a few picoseconds clear of the CK rising edge, or accept one CK period of uncertainty in the first FB edge. An edge landing right on the sampling point can leave the flip-flop metastable. It then has a whole CK period to resolve before the counter uses RUN, which was not simulated.

## Design failures

- The first bench deck put `tran` in the control block with a parameter expression for the stop time, which ngspice does not evaluate there, so the run stopped with "TSTOP is invalid". The analysis now sits on a `.tran` card, where parameters are evaluated.
- The first reading of the bench flagged an FB edge about one CK period after RSTB fell, as if reset had not held. The cause was the one-cycle latency of the re-timing flip-flop, which is expected. The held-reset test now starts at the second CK edge after RSTB falls, and the rule is given above under reset and release.
- The first release-window runs at 720 MHz put RSTB hundreds of picoseconds away from the intended CK edge, because the 5 ns lead-in of the bench is not a whole number of CK periods there. The first release now starts on a whole period of the clock source.
