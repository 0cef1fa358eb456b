# Bias generator

The bias block turns the 10 uA IREF input into the pump current, the ring's fixed bias current and the VMID preset voltage. It is two leaf cells, bias_mirror and bias_vmid, wrapped in blocks/bias.sp.

## Design

Every current leaves the block through copies of one unit leg that carries 2.5 uA (IREF/4). A leg is a self-cascode pair with a source switch under it. The bottom device (640n, 8 fins) is long and, with its switch, holds the source of the wide top device (160n, 16 fins) near 0.13 V (0.16 V at ss). The top device then stays saturated and acts as a cascode without a separate cascode bias. The reference leg is four units (m=4) with its gates and the top drain tied to IREF. The pump legs are m=1, 2, 4, 8 and 16 with their switches driven by ICP0 to ICP4, so IPUMP sinks ICP*IREF/4. The ring leg is m=8 and sinks 20 uA at IRING. The reference and ring legs carry the same switch held on by VDD, so every leg sees the same drop at its source (24 mV at tt).

A plain mirror was considered first. A single device at fixed gate voltage draws about 5 % more current at 0.50 V than at 0.30 V at any length from 40n to 160n, so length alone does not help. The self-cascode holds within 0.4 % over the same range at tt and within 1 % at ss.

The sizes are large for a 2.5 uA leg because of mismatch. With an offset of 25 mV/sqrt(fins) per device, current matching depends only on the fin count, so we add fins and lengthen the devices together to keep the current density and the headroom unchanged. The switches are 80n long with one fin to keep leakage of the 31 off units low at 125 C.

VMID comes from a PMOS diode (30 fins) over an NMOS diode (24 fins), both 40n long. At about 80 uA the stack gives 0.42 kohm at VMID. The pump ties the 46 pF of the loop filter to VMID through its PRESET switch, and a small output resistance is what makes that preset settle in time.

## Ports

| Port | Direction | Function |
|---|---|---|
| IREF | in | 10 uA into the pin, which sits at 0.37 to 0.39 V (the source needs at least 0.27 V across it at ss) |
| ICP0 to ICP4 | in | pump current code, ICP0 is the LSB, logic levels 0 and VDD |
| IPUMP | out | sinks ICP*IREF/4 from the pump's diode-connected PMOS, 0.30 to 0.50 V |
| IRING | out | sinks 2*IREF from the ring's diode-connected PMOS, 0.30 to 0.50 V |
| VMID | out | about VDD/2 for the filter preset |
| VDD, VSS | supply | |

## Results

All figures are from schematic transistors in benches/bias_tb.sp, run with `python3 benches/devrun.py benches/bias_tb.sp --corner C --cells 'bias_*'`. The bench feeds IREF = 10 uA/rspread through its own PMOS mirror, steps the code through all 32 values with the IPUMP and IRING nodes held by a voltage source at 0.30 and 0.50 V, and presets 46 pF*cspread through 200 ohm*rspread from 0 V. Current errors are taken against ICP times the IREF actually delivered, divided by 4.

| Quantity | tt | ss | ff |
|---|---|---|---|
| IREF delivered (uA) | 10.03 | 8.73 | 11.84 |
| IPUMP, code 0 (uA) | 0.002 | 0.015 | 0.001 |
| IPUMP, code 1 at 0.30 / 0.50 V (uA) | 2.502 / 2.516 | 2.187 / 2.203 | 2.953 / 2.969 |
| IPUMP, code 16 at 0.30 / 0.50 V (uA) | 40.01 / 40.23 | 34.78 / 35.03 | 47.23 / 47.48 |
| IPUMP, code 31 at 0.30 / 0.50 V (uA) | 77.51 / 77.95 | 67.36 / 67.85 | 91.51 / 91.99 |
| Worst IPUMP error, codes 1 to 31 (%) | 0.34 | 0.95 | 0.32 |
| Code step, smallest and largest (LSB) | 0.997, 1.003 | 0.995, 1.003 | 0.998, 1.003 |
| IRING at 0.30 / 0.50 V (uA) | 20.00 / 20.12 | 17.38 / 17.51 | 23.62 / 23.74 |
| VMID (V) | 0.342 | 0.333 | 0.354 |
| VMID output resistance (ohm) | 422 | 635 | 263 |
| Preset within 2 mV of final (ns) | 150 | 230 | 94 |
| Power at the block's VDD pin (uW) | 57.4 | 44.9 | 86.8 |
| Power with IREF, IPUMP (code 31) and IRING counted at VDD (uW) | 133 | 108 | 181 |
| CPU time of the run (s) | 3.7 | 4.1 | 5.1 |

The power limit of 150 uW at tt is checked against the second power row. That row counts the block's own supply and every current it sinks (IREF, IPUMP at code 31 and IRING) as if drawn from VDD, although those currents come from the SoC, the pump and the ring. Halving the step limit of the preset transient (0.25 ns) moved the tt settling time by 0.2 ns. The ss error of 0.95 % is code 1 at 0.50 V, where the 0.015 uA leaking through the off legs is 0.7 % of one LSB.

benches/bias_step.sp counts the code up once every 40 ns in a transient at tt. IPUMP settles within 1 % in at most 8.4 ns after a code step (20.6 s of CPU). The same run with a 25 ps step limit gives the same currents and settling time.

## Design failures

**Off-leg leakage at 125 C.** With 20n two-fin switches, code 0 still sank 0.11 uA at ss and code 1 read 5.3 % high, because 31 off units leaked through their switches. The switches were made 80n long with one fin, which brings code 0 down to 0.015 uA.

**Mirror mismatch.** The first unit leg was a 40n four-fin top over an 80n one-fin bottom. Shifting one device at a time by 10 mV at tt and scaling by 25 mV/sqrt(fins) gave a sigma of about 10 % for the code-16 current, almost all of it from the bottom devices of the reference and the output. Both devices were scaled up eight and four times in fins and in length together (640n x 8 and 160n x 16), which brings the same estimate down to about 4 % at code 16 and 9 % for code 1.

**Singular matrix in the DC sweeps.** The runner rejects any run that prints a singular-matrix warning. The DC sweep after each code change printed them at the IREF and bench mirror nodes, and at ff also at the internal nodes of off legs, before gmin stepping recovered. A .nodeset near the mirror bias cleared the first kind, and shunting every node with 10 Gohm (.option rshunt, at most 50 pA) cleared the second.

**Operating point at ff.** With any code bit off, the operating point of a deck holding the block fails at ff (-40 C) with a time step too small, while the same deck with every bit on, or at tt, solves. The likely cause is that the internal nodes of the off legs carry almost no current at -40 C, so the solver cannot place them. Every deck that includes the block must set `.option rshunt=1e10`, as both bias benches do, and this was checked with the loop benches' IREF source at ff.

**Transient aborts on code edges.** A transient that toggles the ICP bits with 20 ps edges stops with a time step too small at the IREF node (or at the bench mirror gate) when the step is limited to 0.2 ns. A limit of 50 ps runs through, so bias_step.sp uses it. The codes are static in every loop run, so this only matters for benches that move the code.

## Open items

- Decks still need `.option rshunt=1e10` for the operating point at ff. A cure inside the block, such as a defined state for the off legs, is not done yet.
- The mismatch figures above are estimates from offset sensitivity. A seeded delvtrand bench over the flattened legs is still to be written.
- VMID sits 8 mV below VDD/2 at tt and 14 mV below at ff, because the diode stack follows the NMOS and PMOS thresholds separately.
- The VMID stack draws its 80 uA at all times. A power-down input would save most of the block's own power once the loop is locked.
- Noise of the pump current has not been simulated.
