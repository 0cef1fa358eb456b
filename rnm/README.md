# Real-number models

These models surround the logic in its testbench (tb/). They are plain SystemVerilog for Icarus, with reals for voltages and real delays for clocks. Every figure they use is in ecpll_corners.sv, one column per corner, or in the model's load() task where it does not move with the corner.

| Model | What it models | Figures and their source |
|---|---|---|
| ecpll_ring_rnm | ring and tap 0 (CKR), with the starving current through its filter | span of the 32 bands and Kvco/f at 500 MHz from the ring bench (schematic) of the ring with the CTR DAC, one development run at each corner (doc/notes/ring.md): 202.5 to 744.5 MHz and 0.529 /V at tt, 154.9 to 581.5 MHz and 0.433 /V at ss, 270.0 to 940.7 MHz and 0.548 /V at ff; 1/f is taken as linear in the bank code through the two ends of the span. Drift of 1.94e-4 per C and 0.897 per V, the linear fit through the same tt run's three picked bands at VMID at -40 C and 0.735 V (+1.9 %), 25 C and 0.70 V, and 125 C and 0.665 V (-1.2 %). CTR: the mean step of the built DAC over its range at VMID, 0.151, 0.134 and 0.157 % of f at tt, ss and ff (the real DAC's step is larger at low codes, up to 0.21 %; 0.25 %, the largest allowed, in the bench's CTR-step case). The fixed part and the DAC current pass one first-order filter of 6.6 us (3.3 Mohm, 2 pF) scaled by the passive spreads, and the frequency is proportional to its output. The filter starts empty at power-up (load()), keeps its state across a ratio write, and has a time constant of 30 ns, scaled by the spreads, while PRESET bypasses it. The 30 ns is assumed (0.16 us to 0.5 % at tt, inside the 0.3 us bias wait) until the bias bench gives the settling with the bypass. A bench setting (current, 1 by default) scales the starving current ahead of that filter, for a reference current that arrives late. |
| ecpll_pump_filter_rnm | pump and loop filter | R 11 kOhm, C1 42 pF, C2 1.3 pF from the architecture, scaled by rspread and cspread; Icp = ICP x 2.5 uA / rspread (IREF/4 steps, IREF fed as 10 uA / rspread). Solved exactly between pump events, and VCTRL brought up to date every 1 ns for the ring. |
| ecpll_pfd_rnm | PFD and PERR, held in reset while RSTB is low | shortest UP or DN pulse (76, 108, 56 ps) at tt, ss, ff from the PFD bench, and the PERR window (192, 183, 192 ps) from the window bench (design/pfd_window.py), both schematic |
| ecpll_divider_rnm | divider | the transistor divider's shift counter and RSTB retiming, as logic: the first FB edge comes on the second ring edge after RSTB rises (divider notes) |
| ecpll_vwin_rnm | VCTRL window comparator | thresholds of the built comparator with nominal devices at the corner, from the vwin bench (schematic): 0.2802 and 0.4202 V at tt, 0.2662 and 0.3988 V at ss, 0.2942 and 0.4412 V at ff |
| ecpll_duty_rnm | output buffer duty and detector | untrimmed duty 49.92, 50.81 and 49.33 % at tt, ss, ff, the rebuilt corrector at code 0 with CKC from the combiner, and trim steps of 0.348, 0.358 and 0.357 % a code, the mean over codes -31 to +31 of its trim tables (output buffer notes, schematic runs of design/outbuf_trim.py at commit 2be6dc8); detector RC 100 kOhm, 20 fF, 250 kOhm, 20 fF from the output buffer, scaled by the spreads, solved exactly between events; an enable delay of 0.5 ns from the architecture; a comparator offset of 3 mV is assumed, since the detector's mismatch has not been run |
| ecpll_corners | the table | as above |

VMID (0.342, 0.333, 0.354 V) is from the bias block's runs. Every figure is an input taken from the runs named above or from the architecture, and none of them was measured on these models.
