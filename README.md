# ecpll

The ecpll is a clock multiplier for the core clock of a many-core accelerator, designed pre-layout on the ASAP7 predictive FinFET PDK at 0.7 V. A charge-pump PLL locks a nine-stage current-starved ring to a 100 MHz reference at N = 3, 4 or 5 times the reference, so the ring runs at 300 to 500 MHz. The eighteen edges of the ring are combined by nine NAND2 gates and a balanced merge tree into one clock at nine times the ring rate, 2.7, 3.6 or 4.5 GHz. Only the combiner and the output buffer run at core frequency, and the divider and the detector run at the ring rate or below.

```
 REF ─► pfd ─UP/DN─► cpump ─► lpf ─VCTRL─► ring (9 taps, BAND[4:0]) ─► combiner ─► outbuf ─► CLKOUT (50 fF)
         ▲   └─PERR─► logic        ▲ PRESET/VMID  │   │ CKDIV           NAND2 x 9     enable, DCC TRIM[5:0],
         └──── FB ◄── divider /N ◄─┼──────────────┼───┘                              duty detector ─DHI─► logic
                           bias ── IREF mirrors, ICP[4:0] in IREF/4 steps, ring bias, VMID
                                                  └─► vwin ─VHI/VLO─► logic (centring, CTR[7:0])
```

The logic (rtl/) runs on REF. It searches the band by counting ring cycles, releases the loop, raises LOCK, opens the clock and trims its duty cycle, and then keeps VCTRL centred. Its register block holds the ratio and one pump code per ratio, and the chip does not know its corner, so every bench of the loop uses the register block's reset code (12 for every ratio, model/registers.py) and never a code picked for its corner.

## Results

Every figure below names the run that made it and whether it comes from schematic transistors (ASAP7 models, ideal R and C, stated wire loads), the loop model (model/, with its parameters from transistor block runs at the same corner) or the real-number models of the logic bench.

@RESULTS@

## Getting started

Two commands do all the set-up on a fresh machine (they build a Python environment in build/venv and the netlists from the xschem schematics):

| Command | What it does |
|---|---|
| `make demo` | the main job: the closed loop at the typical corner (block runs, the settling run and the two ten-cycle transistor runs, each shown as it starts and ends with its CPU time), printing its figures |
| `make test` | the unit tests of the measurement scripts, then `signoff run signoff/ecpll.toml` |

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice 45 with OSDI, xschem, Icarus Verilog, GNU make and Python 3.11. The last line of `signoff run` gives the verdict, and only a last line of `SIGNOFF PASS` is signed off. While rows are still open the run ends with `SIGNOFF OPEN`, and every open row is listed with its reason in signoff/pending, which CI prints.

Other targets: `make netlists` (xschem to SPICE), `make unit` (tests only), `make rtl` (the logic bench and the reset test), `make plots` (the plots in doc/plots from runs in build/runs), `make loop-full` (the whole transistor loop at tt, outside CI, see doc/loop_full.md).

## Ports

The analog top is blocks/ecpll_analog.sp and the logic is rtl/ecpll_logic.sv. They are simulated apart: the logic bench closes the loops around real-number models (rnm/), and the loop benches drive the analog top's codes from the register block's reset values.

| Port of the analog top | Direction | Function |
|---|---|---|
| REF | in | 100 MHz reference |
| RSTB | in | divider reset, released in step with REF by the logic |
| IREF | in | 10 µA bias current from the SoC reference |
| BAND[4:0], NSEL[1:0], ICP[4:0] | in | ring band, feedback ratio (0, 1, 2 for 3, 4, 5), pump current in IREF/4 steps |
| TRIM[5:0], CHOP, CLKEN | in | duty trim (TRIM5 sign), detector chop, clock enable |
| PRESET, PRESETB | in | tie VCTRL and the filter capacitor to VMID |
| CLKOUT | out | core clock into 50 fF |
| FB, CKR, PERR, DHI | out | divider output, ring clock for the band counter, phase-error flag, duty decision |
| VDDA, VDDR, VDDD, VDDC, VDDO, VSS | supply | 0.7 V ±5 %, split by block so that benches read power by block; one net in the product |

The window comparator (blocks/vwin.sp: VCTRL, REF in; VHI, VLO out) is built and measured as a block of its own and is not yet in the analog top. The CTR centring DAC is not built, so the logic's CTR[7:0] has no analog input yet.

| Port of the logic | Direction | Function |
|---|---|---|
| REF, RSTN | in | reference clock, asynchronous reset (active low) |
| REG_ADDR[3:0], REG_WDATA[7:0], REG_WE | in | register writes, synchronous to REF |
| REG_RDATA[7:0] | out | register reads |
| LOCK, LOL, READY | out | lock, loss of lock (sticky), clock trimmed and ready |
| CKR, PERR, DHI, VHI, VLO | in | from the analog top |
| BAND[4:0], CTR[7:0], NSEL[1:0], ICP[4:0], TRIM[5:0], PRESET, PRESETB, CHOP, CLKEN, RSTB | out | to the analog top |

## Registers

| Address | Name | Access | Bits | Reset | Legal writes |
|---|---|---|---|---|---|
| 0x0 | RATIO | read, write | [1:0] NSEL: 0, 1, 2 for N = 3, 4, 5 | 2 (N = 5) | 0 to 2; every legal write restarts the whole sequence |
| 0x1 | ICP_N3 | read, write | [4:0] pump code at N = 3, Icp = code × IREF/4 | 12 | 1 to 31 |
| 0x2 | ICP_N4 | read, write | [4:0] pump code at N = 4 | 12 | 1 to 31 |
| 0x3 | ICP_N5 | read, write | [4:0] pump code at N = 5 | 12 | 1 to 31 |
| 0x4 | STATUS | read, write 1 to clear | [0] LOCK, [1] LOL, [2] READY, [3] BAND_FAIL, [4] LOCK_TIMEOUT, [5] TRIM_FAIL, [6] BAD_WRITE | 0 | only bits 1 and 6 may be set |
| 0x5 | BAND | read | [4:0] band in use | 16 | none |
| 0x6 | CTR | read | [7:0] centring code | 128 | none |
| 0x7 | TRIM | read | [5:0] trim code on the pins | 0x20 (code 0) | none |
| 0x8 to 0xF | | | read as 0 | | none |

A write to a missing address, a read-only register or an out-of-range value changes nothing and sets BAD_WRITE. The sequence and its timing are in doc/notes/logic.md.

## Repository

| Folder | Holds |
|---|---|
| cells/ | xschem leaf cells and the project's ASAP7 device symbols (cells/asap7) |
| blocks/ | hand-written SPICE of the blocks above the leaf cells, and the analog top |
| benches/ | ngspice decks, the sign-off bench commands (ring.py, loop.py, model_bench.py, vwin.py, rtl.py) and the measurement code |
| model/ | the Python loop model, lock sequence and noise budget, and the register block's reset codes |
| rtl/ | the logic in SystemVerilog |
| rnm/ | real-number SystemVerilog models of the ring, pump and filter, detector, divider, window comparator and duty detector |
| tb/ | the self-checking logic bench and the reset test |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, with cases/ and faults/ |
| doc/ | design review table, design notes by block, plots |
