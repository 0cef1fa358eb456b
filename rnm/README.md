# Real-number models

These models surround the logic in its testbench (tb/). They are plain SystemVerilog for Icarus, with reals for voltages and real delays for clocks. Every figure they use is in ecpll_corners.sv, one column per corner, or in the model's load() task where it does not move with the corner.

| Model | What it models | Figures and their source |
|---|---|---|
| ecpll_ring_rnm | ring and tap 0 (CKR) | span of the 32 bands and Kvco/f at 500 MHz from the ring bench (schematic) of the reworked ring at tt, ss and ff: 200 to 737 MHz and 0.526 /V at tt, 157 to 592 MHz and 0.461 /V at ss, 262 to 913 MHz and 0.553 /V at ff; 1/f is taken as linear in the bank code through the two ends of the span. Drift of 3.34e-4 per C and 3.54 per V, the linear fit through the first ring's band 9 runs at tt (542.8, 492.4 and 447.8 MHz at -40 C and 0.735 V, 25 C and 0.70 V, 125 C and 0.665 V), which does not separate temperature from supply. The reworked ring has not been run over temperature and supply at tt. CTR step 0.2 % of f per LSB (0.25 %, the largest allowed, in the bench's CTR-step case) and the 5 us low-pass are the architecture's budget, because the CTR DAC is not built. |
| ecpll_pump_filter_rnm | pump and loop filter | R 11 kOhm, C1 42 pF, C2 1.3 pF from the architecture, scaled by rspread and cspread; Icp = ICP x 2.5 uA / rspread (IREF/4 steps, IREF fed as 10 uA / rspread). Solved exactly between pump events. |
| ecpll_pfd_rnm | PFD and PERR | shortest UP or DN pulse (76, 108, 56 ps) at tt, ss, ff from the PFD bench, and the PERR window (192, 183, 192 ps) from the window bench (benches/pfd_window.py), both schematic |
| ecpll_divider_rnm | divider | the transistor divider's shift counter and RSTB retiming, as logic |
| ecpll_vwin_rnm | VCTRL window comparator | 0.28 and 0.42 V from the architecture; vwin is not built |
| ecpll_duty_rnm | output buffer duty and detector | untrimmed duty 49.97, 58.99 and 49.69 % at tt, ss, ff from the output buffer runs (schematic); detector RC 100 kOhm, 20 fF, 250 kOhm, 20 fF from the output buffer, scaled by the spreads; trim step 0.33 % a code (at least +-10 % over 31 codes) and an enable delay of 0.5 ns from the architecture, because the built corrector is not monotonic and spans only about +-7.5 % at tt; a comparator offset of 3 mV is assumed, since the detector's mismatch has not been run |
| ecpll_corners | the table | as above |

VMID (0.342, 0.333, 0.354 V) is from the bias block's runs. Every figure is an input taken from the runs named above or from the architecture, and none of them was measured on these models.
