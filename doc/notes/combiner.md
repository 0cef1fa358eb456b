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

In a plain NAND3 or NOR3 the internal stack nodes are charged differently depending on which input switches, so each input position has its own delay. We ran a copy of the block with plain stacks (tt, 4.5 GHz) and the spacing of successive CKC rising edges moved by up to 1.7 ps from T/9, in a pattern that repeats every ring period. `combiner_nand3` and `combiner_nor3` therefore repeat their series stack three times, once in each rotation of the inputs (A-B-C, B-C-A, C-A-B), each stack with a third of the drive. Every input then sees the same set of stack positions, and the same bench gives no systematic spacing error (below 0.001 ps).

## Sizes

Power is not a constraint here (0.06 mW against 2.0 mW), so the devices on the matched edge are sized for threshold matching at 25 mV/sqrt(fins). The limit is the load on the tap buffers, which is 6.3 fF per tap from the combiner plus the 1 fF tap wire at tt (measured as the charge drawn by one tap over an edge).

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

The sensitivity of the T0-to-CKC delay to a 10 mV threshold shift on one device at a time (ss, 4.5 GHz) shows where the mismatch comes from. The inverter is shared by every path and does not move the spacing. To cut the path spread further, N1 is the device to grow, at the cost of tap load.

| Device | Sensitivity (ps/mV) | 1 sigma contribution (ps) |
|---|---|---|
| NAND2 N1 | -0.078 | 0.28 |
| NAND2 N3 | 0.036 | 0.16 |
| NAND3 parallel PMOS | -0.022 | 0.10 |
| NOR3 parallel NMOS | -0.016 | 0.07 |
| output inverter PMOS | -0.013 | 0.08 |
| NAND2 N2 | -0.003 | 0.01 |

## Benches

`benches/combiner_tb.sp` drives the nine taps from PWL sources through kit inverters (5 fins each) at the ring rate FRING, with tap k rising at k·T/18 for even k and (k+9)·T/18 for odd k. Each tap carries 1 fF of wire and CKC carries 2 fF plus 0.15 fF. The combiner has its own supply, so the power below excludes the charging of the tap inputs, which belongs to the tap buffers. Figures are taken over the last two ring periods of an 8 ns run with rising edges at VDD/2.

```
python3 benches/devrun.py benches/combiner_tb.sp --corner tt --cells 'combiner_*' \
    --set FRING=500e6 --set TMAX=8n --set STEP=0.5p
```

`benches/combiner_mc.sp` is the same bench with threshold offsets (delvtrand, 25 mV/sqrt(fins)) on all 86 combiner devices, looping over the seeds given in SEEDS in one ngspice run (TMAX=6n). The tap drivers carry no mismatch, so the spread is that of the combiner alone. The path delay is taken from each tap rising edge to the next CKC rising edge.

## Results

All figures come from schematic transistors at 4.5 GHz (FRING = 500 MHz) unless stated, with a 0.5 ps step. Tap edges are 20 to 80 %.

| Run | CKC | Duty cycle | Spacing error | Power | T0 to CKC | Tap rise / fall | CPU |
|---|---|---|---|---|---|---|---|
| tt | 4.500 GHz | 51.5 % | below 0.001 ps | 0.062 mW | 16.3 ps | 33 / 22 ps | 46 s |
| tt, FRING = 300 MHz | 2.700 GHz | 50.9 % | below 0.001 ps | 0.038 mW | 16.3 ps | 33 / 22 ps | 60 s |
| ss | 4.500 GHz | 51.3 % | below 0.001 ps | 0.059 mW | 22.3 ps | 46 / 28 ps | 40 s |
| ff | 4.500 GHz | 51.4 % | below 0.001 ps | 0.074 mW | 12.4 ps | 26 / 18 ps | 39 s |
| ss, wire = 2 | 4.500 GHz | 51.4 % | below 0.001 ps | 0.064 mW | 23.6 ps | 51 / 32 ps | 45 s |

The tt run at half the step (0.25 ps) gave 51.46 % and 16.30 ps, against 51.45 % and 16.31 ps. The duty cycle sits 1.5 % high because the falling edges of CKC run through the series stacks and arrive about 3 ps later than the rising edges. The output buffer's corrector takes this out.

Mismatch runs, seeds 1 to 5, nine paths each:

| Corner | Path delay sigma | Spacing error rms | Worst spacing error (45 edges) | CPU |
|---|---|---|---|---|
| ss | 0.34 ps | 0.41 ps | 1.12 ps | 160 s |
| tt | 0.24 ps | 0.29 ps | 0.76 ps | 169 s |
| ss, wire = 2 | 0.38 ps | 0.45 ps | 1.25 ps | 171 s |

With 0.34 ps for the combiner at ss, the tap buffer keeps about 0.49 ps of the 0.6 ps allowed for each tap-buffer and combiner path.

## Design failures

**Path mismatch too large.** The first sizing (NAND2 NMOS 24 fins, PMOS 16 fins, tree devices 16 fins) gave 0.49 ps path sigma at ss on the mismatch bench, most of the 0.6 ps share. The cause is the NAND2 input threshold against tap edges of 40 to 45 ps at ss. Every device on the matched edge was doubled, which brought it to 0.34 ps with tap edges of about the same speed.

**Run reported finished with no simulation.** The first bench put the stop time in a .param and used it on the tran line. ngspice rejected it (TSTOP is invalid), skipped the analysis and still reached the end marker, so the runner passed the run. The stop time is now written directly on the tran line, and the figures are read only from the wrdata file, which such a run never writes.

**Mismatch loop could not find its devices.** Device names built in the control loop as `n.$g.$d` failed because ngspice takes the dot as part of the variable name. The loop now walks full device names (`n.xc.xe0.n1` and so on), and the data file name ends with the seed number for the same reason.
