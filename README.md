# ecpll

The ecpll is a clock multiplier for the core clock of a many-core accelerator, designed pre-layout on the ASAP7 predictive FinFET PDK at 0.7 V. A charge-pump PLL locks a nine-stage current-starved ring to a 100 MHz reference at N = 3, 4 or 5 times the reference, so the ring runs at 300 to 500 MHz. The eighteen edges of the ring are combined by nine NAND2 gates and a balanced merge tree into one clock at nine times the ring rate, 2.7, 3.6 or 4.5 GHz. Only the combiner and the output buffer run at core frequency, so the divider and the detector see at most 720 MHz.

```
 REF ─► pfd ─UP/DN─► cpump ─► lpf ─VCTRL─► ring (9 taps, BAND[4:0]) ─► combiner ─► outbuf ─► CLKOUT (50 fF)
         ▲   └─PERR─► logic        ▲ PRESET/VMID    │ CKDIV             NAND2 x 9     enable, DCC TRIM[5:0],
         └──── FB ◄── divider /N ◄─┼────────────────┘                                duty detector ─DHI─► logic
                           bias ── IREF mirrors, ICP[4:0] in IREF/4 steps, ring bias, VMID
```

## Results

Figures are filled in from the sign-off run on a clean clone; see below for each figure's run.

## Getting started

Two commands do all the set-up on a fresh machine (they build a Python environment in build/venv and the netlists from the xschem schematics):

| Command | What it does |
|---|---|
| `make demo` | the main job: the closed loop at the typical corner (block runs, the settling run and the two ten-cycle transistor runs), printing its figures |
| `make test` | the unit tests of the measurement scripts, then `signoff run signoff/ecpll.toml` |

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice 45 with OSDI, xschem, GNU make and Python 3.11. The last line of `signoff run` gives the verdict, and only a last line of `SIGNOFF PASS` is signed off. While rows are still open the run ends with `SIGNOFF OPEN`, and every open row is listed with its reason in signoff/pending, which CI prints.

Other targets: `make netlists` (xschem to SPICE), `make unit` (tests only), `make plots` (the plots in doc/), `make loop-full` (the whole transistor loop settling at tt, outside CI, about the CPU time noted in doc/loop_full.md).

## Ports

| Port | Direction | Function |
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

The analog top is blocks/ecpll_analog.sp. The logic (start-up sequencer, band search, trim, lock detection and registers) is not built yet.

## Repository

| Folder | Holds |
|---|---|
| cells/ | xschem leaf cells and the project's ASAP7 device symbols (cells/asap7) |
| blocks/ | hand-written SPICE of the blocks above the leaf cells, and the analog top |
| benches/ | ngspice decks, the sign-off bench commands (ring.py, loop.py) and the measurement code |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code |
| doc/ | design review table, design notes by block, plots |
