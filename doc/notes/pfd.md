# PFD

The phase-frequency detector is the classic nine-NAND detector. Each input has an input gate and a set-reset latch, a four-input NAND resets both sides once both have fired, and a three-input NAND on each side gives the active-low UP or DN. The nine-NAND circuit fires on falling edges, so REF and FB each pass through one inverter first and the block responds to their rising edges. Two long-channel stages in the reset path stretch the shortest UP and DN pulses to about 76 ps at tt, so both pump switches turn fully on every cycle and there is no dead zone. Everything is schematic transistors on the low-threshold devices.

While RSTB is low the detector is held in reset, so UP and DN stay off. The logic holds the divider with RSTB through the preset, and FB then stays low. A detector left running would see only REF edges and keep UP on, so the pump would push its whole current into the preset switches and VCTRL would jump as soon as PRESET let go. The hold sits in the first reset delay stage, which is a long-channel NAND2 of the reset and RSTB (pfd_dlyrst), so the reset path keeps its two stages and its delay. On the release RSTB rises one clock-to-output delay after a REF rising edge, with REF already high, and the detector starts idle: it responds to the next REF edge, and the divider's first FB edge comes with that edge.

## Ports

| Pin | Dir | Function |
|---|---|---|
| REF | in | reference, rising edge active |
| FB | in | divider output, rising edge active |
| RSTB | in | divider reset from the logic, active low; holds the detector in reset |
| UP, UPB | out | pump up switch and its complement, UP high while REF leads |
| DN, DNB | out | pump down switch and its complement, DN high while FB leads |
| PERR | out | phase error flag, retimed on the REF falling edge |
| VDD, VSS | supply | |

REF and FB each drive two inverter inputs (the detector input and either the PERR clock buffer or its dummy), so both pins present the same load.

## Cells and sizes

| Cell | Devices | Reason |
|---|---|---|
| pfd_inv | 2 fins each way, 20 nm | drives a pump switch gate and its wire (about 1.2 fF) in a few ps |
| pfd_pass | 1 fin each way, gates tied on | delay close to pfd_inv, so UPB crosses near UP |
| pfd_nand2 | 2 fins stack, 2 fins pull-up | near an inverter delay on both edges |
| pfd_nand3, pfd_nand4 | 3 and 4 fins stack, 2 fins pull-up | falling edge near that of pfd_nand2 |
| pfd_dly | 1 fin each way, 120 nm | about 22 ps a stage with a small gate load |
| pfd_dlyrst | as pfd_dly on the reset input (stack of two 2-fin devices), RSTB pull-up 1 fin at 20 nm | first reset delay stage with the hold; the stack pulls down as one fin of pfd_dly, and the static RSTB pull-up adds the least load |
| pfd_dff | 1 fin (2 in the three-input gate) | six-NAND edge-triggered flip-flop, speed is not critical at 100 MHz |
| pfd_starve | pull-up 1 fin, switch 2 fins at 20 nm, bias device 12 fins at 120 nm | window stage whose falling edge is set by the near-threshold current of the bias device |

The reset NAND4 is placed twice in parallel with its inputs in mirrored order. With one gate, REF entered at the top of the stack and FB near the bottom, which made the last pulse about 3 ps longer when FB came last than when REF did.

UPB is taken from the internal active-low node through an always-on pass gate, and UP from the same node through an inverter. Both outputs therefore switch from one node with nearly the same delay, and they cross within 4.3 ps of each other at tt.

Every leaf cell is an xschem schematic drawn with wires, pull-ups above the output and stacks as stacks. The flip-flop (pfd_dff) is drawn as its six gates in a row, g1 to g4 and then the Q and QB latch, and the nets between the gates run on tracks above the VDD rail and below the VSS rail.

## PERR

PERR tells the logic that a cycle had a phase error of more than the window. We sample each pulse at the end of its own window:

1. A window chain delays the REF rising edge by about 190 ps, and a flip-flop samples the internal active-low UP on that edge. Its output is low when UP was still high, that is when the UP pulse outlasted the window.
2. The same chain and flip-flop on FB sample DN.
3. A NAND2 of the two outputs is high when either pulse was long.
4. A third flip-flop samples that NAND on the REF falling edge and drives PERR.

PERR therefore changes one clock-to-output delay after the REF falling edge (29 ps at tt, 42 ps at ss and 21 ps at ff, from REF at VDD/2) and then holds for a full REF period. The logic samples it on the next REF rising edge, half a period later, and sees the pulses that started at the previous REF rising edge. The window flip-flops clock on REF or FB and can change at any time relative to REF, which is why the last flip-flop is needed. The sampled value is correct while the DN window edge lands before the REF falling edge, which holds for FB leading by up to about 5 ns or lagging by up to about 4.7 ns. Outside that range the pulse is far longer than the window and PERR is high in every cycle anyway. Note that the retiming assumes a REF duty cycle near 50 %.

The window must stay within 150 to 250 ps at every corner. A chain of plain gates cannot hold that, because gate delay moves by about 2 to 1 between ff and ss. Each window chain is therefore four pfd_dly stages and one pfd_starve stage. The falling edge of pfd_starve is starved by a long NMOS whose gate (VB) sits at 0.35·VDD, about 0.245 V, just below threshold. Its current rises with temperature there, so the stage is faster at ss (125 C) and slower at ff (−40 C), against the plain stages. VB comes from a resistive divider (1.3 MΩ and 0.7 MΩ, 0.35 µA) with 20 fF on the node, shared by both chains. The divider's ratio, not its value, sets VB, so the resistor spread does not move it.

| Part of the window clock after UP rises | tt | ss | ff |
|---|---|---|---|
| Plain stages alone (VB tied to VDD) | 68 ps | 101 ps | 47 ps |
| With the starved stage, 4 bias fins | 465 ps | 366 ps | 524 ps |
| With the starved stage, 12 bias fins (as built) | 187 ps | 175 ps | 190 ps |

These come from a single edge pair at a 300 ps offset, read from the upclk node, and guided the sizing. The window figures below come from the window bench.

Because UP or DN lasts the reset width (about 75 ps) longer than the phase offset, PERR rises for an offset of about the window less the reset width.

## Results

These runs were made with the first window chain of nine plain stages. The UP and DN figures hold for the present detector, whose UP and DN paths are unchanged (see the window bench below), but the PERR columns and thresholds are those of the first chain.

All figures come from schematic transistors in benches/model/pfd_tb.sp, with REF at 100 MHz, FB offset by a fixed time, 20 ps source ramps into kit inverters, 1.15 fF on each of UP, UPB, DN and DNB, and 0.65 fF on PERR. The deck runs one transient per offset (OFFSETS), three REF cycles each (STOP=32.2n) with a 2 ps maximum step (STEP=2p). Widths are means over the second and later cycles, measured at VDD/2, and PERR is read 2 ps before the third and later REF rising edges. Power is the mean over the second REF period and includes charging the output loads. Rerun at tt with a 1 ps step (runs half-0 and half-300, 123 s and 116 s), the widths at 0 and +300 ps moved by 0.1 ps at most.

| Run | Corner | Offsets | CPU time |
|---|---|---|---|
| tt2-a | tt | −1 ns to 0 | 335 s |
| tt2-b | tt | +20 ps to +1 ns | 269 s |
| ss | ss | all nine | 556 s |
| ff | ff | all nine | 544 s |
| thr-pos, thr-neg | tt | ±110, ±130, ±150 ps (STOP=22.2n) | 134 s, 131 s |
| thr-ss | ss | +150, +200, −150 ps (STOP=22.2n) | 127 s |
| thr-ff | ff | +60, +80, −60 ps (STOP=22.2n) | 122 s |

| Offset of FB (ps) | UP − DN at tt (ps) | PERR at tt | UP − DN at ss (ps) | PERR at ss | UP − DN at ff (ps) | PERR at ff |
|---|---|---|---|---|---|---|
| −1000 | −1001.6 | 1 | −1002.4 | 1 | −1001.0 | 1 |
| −300 | −301.5 | 1 | −302.3 | 1 | −301.0 | 1 |
| −100 | −101.4 | 0 | −102.2 | 0 | −101.0 | 1 |
| −20 | −21.3 | 0 | −21.8 | 0 | −20.9 | 0 |
| 0 | 0.2 | 0 | 0.2 | 0 | 0.1 | 0 |
| +20 | 21.6 | 0 | 22.1 | 0 | 21.1 | 0 |
| +100 | 101.7 | 0 | 102.5 | 0 | 101.2 | 1 |
| +300 | 301.8 | 1 | 302.6 | 1 | 301.2 | 1 |
| +1000 | 1001.8 | 1 | 1002.6 | 1 | 1001.2 | 1 |

A negative offset means that FB leads, so DN is the long pulse.

| Figure | tt | ss | ff |
|---|---|---|---|
| Shortest UP or DN pulse at zero offset | 76.3 ps | 107.5 ps | 56.3 ps |
| Shortest pulse at any offset | 74.2 ps | 104.4 ps | 54.9 ps |
| UP to UPB crossing skew, worst | 4.3 ps | 5.8 ps | 3.2 ps |
| Supply power | 1.8 µW | 1.7 µW | 2.1 µW |
| PERR threshold, UP or DN width (first window chain) | 187 to 207 ps | 259 to 309 ps | 137 to 157 ps |
| PERR threshold, FB offset (first window chain) | 110 to 130 ps | 150 to 200 ps | 80 to 100 ps |

The transfer has unit gain with no dead zone. Every nonzero offset reads larger in magnitude than it is, by about 1.5 ps at tt (2.2 ps at ss and 1.1 ps at ff), which makes a step of about 3 ps across zero. We think the input that arrives second is slowed because it also switches the reset stack, but this has not been confirmed.

## PERR window

The window bench (design/pfd_window.py with design/pfd_window.sp) steps the FB offset by 10 ps in each REF cycle, from 20 to 260 ps in one run (UP long) and from −20 to −260 ps in the other (DN long), and reads PERR 2 ps before the next REF rising edge. The window is the midpoint between the longest UP or DN pulse that left PERR clear and the shortest that set it, so it is known to ±5 ps. The runs used a 5 ps maximum step (2 ps at ff, where 5 ps aborts on the REF falling edge), with the command `ECPLL_CORNER=CORNER ECPLL_JOBS=1 ECPLL_CELLS='pfd_*' python3 design/pfd_window.py`, schematic transistors.

| Corner | UP window | DN window | CPU time (UP run, DN run) |
|---|---|---|---|
| tt | 192.1 ps | 191.8 ps | 114 s, 125 s |
| ss | 183.5 ps | 183.2 ps | 115 s, 105 s |
| ff | 191.7 ps | 191.5 ps | 319 s, 275 s |

Every corner is within 150 to 250 ps, with at least 33 ps to spare. With the hold in the reset path (pfd_dlyrst) the window bench gave 188.5 ps (UP) and 188.2 ps (DN) at tt, with a resolution of ±5 ps (`ECPLL_CORNER=tt ECPLL_JOBS=1 build/venv/bin/python design/pfd_window.py`, schematic transistors, 463 s of CPU on a shared machine); ss and ff have not been rerun since the change. The plain-gate chain gave 187 to 207 ps at tt, 259 to 309 ps at ss and 137 to 157 ps at ff (transfer bench, below). The tt and ss runs were made with the FB source's ramp starting at the nominal edge rather than centred on it, which moves every offset by 10 ps but not the pulse widths that the window is read from.

The reset pulse and the transfer did not change, because the UP and DN paths and the loads on refn and fbn are as before. The same runs give the short pulse (the reset width) as 73.4 to 75.6 ps at tt, 103.5 to 106.7 ps at ss and 54.4 to 55.5 ps at ff, against 74.2 to 76.3, 104.4 to 107.5 and 54.9 to 56.3 ps before, and UP or DN width less the offset stays flat within 2 ps over the sweep.

## Preset and release

The bias bench (benches/bias/bias.py, deck benches/bias/bias_release.sp) runs detector, pump, filter and bias on transistors through the preset and the release as the logic runs them: PRESET on and RSTB low from the start, then PRESET off and RSTB high 30 ps after a REF rising edge, with FB from a bench driver whose first edge comes on the next REF edge. Its figure release_step_mv is the largest VCTRL move from the release to that FB edge. Run with `signoff sim signoff/ecpll.toml bias --corner tt`, it gives 0.019 mV at tt (schematic transistors). The same deck with RSTB of the detector tied high, as before the hold, gave UP on from the first REF edge, VCTRL 13 mV above VMID at the release and then a rise of 157 mV in the 10 ns before the first FB edge (a development run at tt, not kept as a bench).

## Design failures

**Capacitor values lost in the netlist.** The wire capacitors first netlisted as 1p. The brace expression in the schematic attribute must be escaped as `\{0.15f*wire*cspread\}`, after which the netlist carries the expression.

**Net name equal to a port.** The FB-side latch node was first called fb, which SPICE reads as the FB port because names are case-insensitive. It was renamed fl (and the REF side rl) before the first run.

**UPB ahead of UP.** With two fins in the pass gate, UPB switched about 10 ps before UP. One fin each way brings the skew to about 4 ps.

**UP and DN offset by REF-side loading.** The PERR retiming clock was first taken from the REF input inverter, which loaded it more than the FB one and gave a 1.8 ps static offset at zero. The retiming clock now has its own inverter on REF, and FB drives a matching dummy.

**Stack position in the reset gate.** With a single NAND4, REF and FB entered the reset stack at different positions, and the transfer read about 1.4 ps high for positive offsets but only 0.4 ps low for negative ones. Two NAND4 gates with mirrored input order make the error equal on both sides. The remaining step is listed under open items.

**UP held through the preset.** RSTB reached the detector but was not used, so while the divider was held the detector saw REF edges and no FB edge and kept UP on. The pump then pushed its current into the preset switches and VCTRL ran up as soon as the preset let go (design review M6). The first reset delay stage now takes RSTB and holds the reset while it is low.

**PERR window moved with the corner.** The first window chain was nine pfd_dly stages, and the window came to about 197 ps at tt, 285 ps at ss and 147 ps at ff, outside 150 to 250 ps at ss. Plain gates cannot fix this, since their delay moves by about 2 to 1 between ff and ss. Five of the nine stages were replaced by one stage starved by a near-threshold device, whose current rises with temperature. The window is now 183 to 192 ps at the three corners.

## Open items

The 3 ps step across zero has not been removed. Feeding the reset gate from buffered copies of the input-gate outputs would isolate the detector path from the reset stack.

The window is held at the three corners only because process and temperature move together there (ss is hot, ff is cold). At a crossing of the ranges the starved stage and the plain stages move the same way, and the window leaves the limits. At fast and hot (FF models, 125 C, 0.735 V, rspread 0.85, cspread 0.90) the window bench gives 99.2 ps (UP) and 98.9 ps (DN), against at least 150 ps, which lets PERR fire on the small phase steps of design review V1 again. At slow and cold (SS models, −40 C, 0.665 V, rspread 1.15, cspread 1.10) PERR stayed clear for every UP and DN pulse up to 343 ps, the longest in the sweep, so the window is above 343 ps against at most 250 ps. That corner first found no operating point, and the window deck now sets itl1, itl2 and rshunt as the loop decks do. Both crossings were run with the window bench and a corner header written for the crossing, passed in as SIGNOFF_HEADER (CPU 254 s and 276 s for fast and hot). No window built from the detector's own gates and passives can hold both the corners and the crossings, since gate delay and near-threshold current each move by about 2 to 1 or more. A window referred to the locked ring (a replica stage biased like the ring, whose delay the loop pins to the REF period) or to IREF charging a capacitor would need a new input of the block, and is the next step.

Mismatch of the bias device sets part of the window. Twelve fins at 120 nm give about 7 mV of threshold spread (25 mV/√fins), about 20 % of its near-threshold current, so the window may spread by up to about 25 ps from one chain to the other.

Mismatch has not been run, so the static offset of UP against DN and the difference between the two window chains from device mismatch are not known.
