# Combiner

The combiner turns the nine ring taps into CKC at nine times the ring rate. Gate k (`combiner_nand2`) takes T(k) on input A and T(k+1 mod 9) on input B and pulls its output E(k) low for one stage delay, from the rising edge of T(k) until T(k+1) falls. Three NAND3 gates collect E(k), E(k+3) and E(k+6), a NOR3 merges the three NAND3 outputs and an inverter drives CKC. CKC is high during each of the nine windows, so at 4.5 GHz it is a 222 ps clock with 111 ps pulses when the stages match.

Every CKC rising edge starts at a tap rising edge and runs through the same chain: the A-input NMOS of a NAND2, one parallel PMOS of a NAND3, one parallel NMOS of the NOR3 and the output inverter. Every CKC falling edge starts at a tap falling edge and runs through the series stacks. Because the windows of gates k, k+3 and k+6 come six stage delays apart, every NAND3 fires at the same pace and every input of the tree has the same history.

## Ports

| Port | Direction | Function |
|---|---|---|
| T0 to T8 | in | ring taps, in phase with ring nodes 0 to 8 |
| CKC | out | combined clock to the output buffer |
| VDD, VSS | supply | 0.7 V and ground |

## Rotated stacks

In a plain NAND3 or NOR3 the internal stack nodes are charged differently depending on which input switches, so each input position has its own delay. A copy of the block with plain stacks (tt, 4.5 GHz) moved the spacing of successive CKC rising edges from T/9 in a pattern that repeats every ring period. The size of that error was removed from these notes, because the deck of the plain copy and its script were not kept. `combiner_nand3` and `combiner_nor3` therefore repeat their series stack three times, once in each rotation of the inputs (A-B-C, B-C-A, C-A-B), each stack with a third of the drive. Every input then sees the same set of stack positions, and the bench gives no systematic spacing error (below 0.001 ps at tt, see Results).

## Sizes

Power is not a constraint here (0.062 mW at tt, see Results, against 2.0 mW), so the devices on the matched edge are sized for threshold matching at 25 mV/sqrt(fins). The limit is the load on the tap buffers. The load of one tap was measured as the charge drawn by the tap over an edge, and that figure was removed because its script was not kept.

| Cell | Device | Fins | Reason |
|---|---|---|---|
| combiner_nand2 | N1 (A, NMOS next to Y) | 4 x 12 | its threshold against the slow tap edge sets most of the path mismatch |
| combiner_nand2 | N2 (B, NMOS) | 4 x 12 | stack partner of N1 |
| combiner_nand2 | N3, N4 (PMOS) | 4 x 8 | two thirds of the stack width, equal A and B loads on each tap |
| combiner_nand3 | N1 to N3 (parallel PMOS) | 4 x 8 | matched rising edge |
| combiner_nand3 | N4 to N12 (rotated NMOS) | 4 x 2 | a third of the pull-down each, falling edge only |
| combiner_nor3 | N1 to N3 (parallel NMOS) | 4 x 8 | matched falling edge |
| combiner_nor3 | N4 to N12 (rotated PMOS) | 4 x 4 | a third of the pull-up each |
| combiner_inv | N1 / N2 | 4 x 3 / 4 x 4 | drives the 2 fF buffer input, shared by every path |

Input A is placed next to the output because its tap rises while B is already high, so the node between N1 and N2 is already low and only Y has to be discharged.

The output inverter is shared by every path and does not move the spacing. A table of the sensitivity of the T0-to-CKC delay to a 10 mV threshold shift on one device at a time (ss) put the largest share of the path spread on NAND2 N1, so N1 is the device to grow to cut the spread further, at the cost of tap load. The table's figures were removed, because the script that shifted the devices was not kept.

## Benches

`design/combiner_tb.sp` drives the nine taps from PWL sources through kit inverters (5 fins each) at the ring rate FRING, with tap k rising at k·T/18 for even k and (k+9)·T/18 for odd k. Each tap carries 1 fF of wire and CKC carries 2 fF plus 0.15 fF. The combiner has its own supply, so the power below excludes the charging of the tap inputs, which belongs to the tap buffers. Figures are taken over the last two ring periods of the run with rising edges at VDD/2, by `design/devmeasure.py` from the deck's wrdata file. The tt row below is run and measured with:

```
build/venv/bin/python design/devrun.py design/combiner_tb.sp --corner tt --cells 'combiner_*' \
    --set FRING=500e6 --set TMAX=8n --set STEP=0.5p --folder build/runs/combiner-tt
F=build/runs/combiner-tt/combiner_tb.txt
M="build/venv/bin/python design/devmeasure.py --corner tt --until 8n --span 4n"
$M duty $F --signal ckc                          # duty_pct, frequency_ghz
$M spacing $F --signal ckc --frequency 4.5e9     # spacing_error_worst_ps
$M power $F --signal ivddc                       # power_uw
$M delay $F --signal t0 --to ckc                 # delay_ps, T0 to CKC
$M edges $F --signal t0                          # rise_ps, fall_ps (20 to 80 %)
```

The other rows change `--corner` in both commands, add `--wire 2` to the run, or set FRING=300e6 and TMAX=12n with `--until 12n --span 6.6667n` and `--frequency 2.7e9`.

`design/combiner_mc.sp` is the same bench with threshold offsets (delvtrand, 25 mV/sqrt(fins)) on all 86 combiner devices, looping over the seeds given in SEEDS in one ngspice run and writing one file per seed. The tap drivers carry no mismatch, so the spread is that of the combiner alone. Figures are taken over the last 2.3 ns of a 6 ns run, one ring period and one CKC period, so each seed gives nine spacings. The path delay is taken from each tap rising edge to the next CKC rising edge. The path delay sigma is taken over all 45 path delays (five seeds, nine paths), each about the mean of its own seed, because a shift common to every path of one seed moves no spacing. The spacing error is the spacing of successive CKC rising edges less T/9. The ss row is run and measured with:

```
build/venv/bin/python design/devrun.py design/combiner_mc.sp --corner ss --cells 'combiner_*' \
    --set FRING=500e6 --set TMAX=6n --set STEP=0.5p --set SEEDS='1 2 3 4 5' --folder build/runs/combiner-mc-ss
build/venv/bin/python design/devmeasure.py mismatch build/runs/combiner-mc-ss/mcseed{1,2,3,4,5} \
    --corner ss --until 6n --span 2.3n --taps t0,t1,t2,t3,t4,t5,t6,t7,t8 --to ckc --frequency 4.5e9
```

The combiner in the ring, driven by the real tap buffers and with mismatch on the ring, the taps and the combiner, is run by the spacing bench (notes on edge spacing). There its tap-to-CKC delay spreads about 0.14 ps a path at ss, less than the 0.34 ps below, because the tap buffers give faster edges than the bench's kit inverters.

The four cells are drawn in xschem with wires, the PMOS above the NMOS, each size's reason beside its device. Their netlists list the same devices, sizes and nets as the cells placed with net labels before them, in another order.

## Results

All figures come from schematic transistors at 4.5 GHz (FRING = 500 MHz) unless stated, with a 0.5 ps step. Tap edges are 20 to 80 %. Every figure was recomputed by the commands above and agrees with the value these notes gave before within its last digit, except where a row says otherwise.

| Run | CKC | Duty cycle | Spacing error | Power | T0 to CKC | Tap rise / fall | CPU |
|---|---|---|---|---|---|---|---|
| tt | 4.500 GHz | 51.45 % | below 0.001 ps | 0.062 mW | 16.31 ps | 33 / 22 ps | 43 s |
| tt, FRING = 300 MHz, 12 ns | 2.700 GHz | 50.88 % | below 0.001 ps | 0.038 mW | 16.31 ps | 33 / 22 ps | 54 s |
| ss | 4.500 GHz | 51.28 % | below 0.001 ps | 0.059 mW | 22.27 ps | 46 / 28 ps | 43 s |
| ff | 4.500 GHz | 51.43 % | below 0.001 ps | 0.074 mW | 12.40 ps | 26 / 18 ps | 50 s |
| ss, wire = 2 | 4.500 GHz | 51.44 % | below 0.001 ps | 0.064 mW | 23.60 ps | 51 / 32 ps | 53 s |

The 300 MHz row is taken from a 12 ns run, because in an 8 ns run the last two ring periods begin before every tap has started (see the design failures). The tt run at half the step (STEP=0.25p, 101 s of CPU) gives 51.46 % and 16.30 ps, against 51.45 % and 16.31 ps. The duty cycle sits 1.45 % high because the falling edges of CKC run through the series stacks and arrive about 3 ps (1.45 % of 222 ps) later than the rising edges. The output buffer's corrector takes this out.

Mismatch runs, seeds 1 to 5, nine paths each:

| Corner | Path delay sigma | Spacing error rms | Worst spacing error (45 edges) | CPU |
|---|---|---|---|---|
| ss | 0.34 ps | 0.40 ps | −1.12 ps | 196 s |
| tt | 0.24 ps | 0.28 ps | −0.76 ps | 187 s |
| ss, wire = 2 | 0.38 ps | 0.45 ps | −1.25 ps | 191 s |

The rms spacing error reads 0.40 ps at ss and 0.28 ps at tt, against 0.41 and 0.29 ps before, a change in the last digit that comes from the window of this script (the script that gave the old figures was not kept). The worst spacing error is given with its sign, a spacing shorter than T/9. With 0.34 ps for the combiner at ss, the tap buffer keeps about 0.49 ps of the 0.6 ps allowed for each tap-buffer and combiner path.

## Design failures

**Path mismatch too large.** The first sizing (NAND2 NMOS 24 fins, PMOS 16 fins, tree devices 16 fins) gave a path sigma at ss on the mismatch bench that took most of the 0.6 ps share. The figures of that sizing were removed, because the script that measured them was not kept. The cause is the NAND2 input threshold against the slow tap edges at ss. Every device on the matched edge was doubled, which brought the sigma to 0.34 ps (results above).

**Run reported finished with no simulation.** The first bench put the stop time in a .param and used it on the tran line. ngspice rejected it (TSTOP is invalid), skipped the analysis and still reached the end marker, so the runner passed the run. The stop time is now written directly on the tran line, and the figures are read only from the wrdata file, which such a run never writes.

**Spacing at 300 MHz read during start-up.** Measured again for these notes, an 8 ns run at FRING = 300 MHz gave a worst spacing error of 1.03 ps over its last two ring periods, against below 0.001 ps given before. The cause is the bench, not the block. Tap k starts at a delay of up to 16/18 of a ring period (3.0 ns at 300 MHz), and two ring periods back from 8 ns is 1.33 ns, so the window held edges from before every tap had started. The 300 MHz run now lasts 12 ns, and its window starts at 5.33 ns.

**Mismatch loop could not find its devices.** Device names built in the control loop as `n.$g.$d` failed because ngspice takes the dot as part of the variable name. The loop now walks full device names (`n.xc.xe0.n1` and so on), and the data file name ends with the seed number for the same reason.
