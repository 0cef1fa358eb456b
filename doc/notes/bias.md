# Bias generator

The bias block turns the 10 uA IREF input into the pump current, the ring's fixed bias current and the VMID preset voltage. It is two leaf cells, bias_mirror and bias_vmid, wrapped in blocks/bias.sp.

## Design

Every current leaves the block through copies of one unit leg that carries 2.5 uA (IREF/4). A leg is a self-cascode pair with a source switch under it. The bottom device (1920n, 24 fins) is long and, with its switch, holds the source of the wide top device (160n, 16 fins) low. The top device then stays saturated and acts as a cascode without a separate cascode bias. The reference leg is four units (m=4) with its gates and the top drain tied to IREF. The pump legs are m=1, 2, 4, 8 and 16 with their switches driven by ICP0 to ICP4, so IPUMP sinks ICP*IREF/4. The ring leg is m=8 and sinks 20 uA at IRING. The reference and ring legs carry the same switch held on by VDD, so every leg sees the same drop at its source.

A plain mirror was considered first. A single device at fixed gate voltage draws clearly more current at 0.50 V than at 0.30 V at any length from 40n to 160n, so length alone does not help, and the self-cascode holds the current far better over the same range.

The sizes are large for a 2.5 uA leg because of mismatch. With an offset of 25 mV/sqrt(fins) per device, current matching depends only on the fin count, so we add fins and lengthen the devices together to keep the current density and the headroom unchanged. The bottom devices were first 640n x 8 fins. They were made three times as wide and as long because the reference leg's bottom device was the largest single part of the pump current's spread (pump notes, "Icp spread over the loop-gain window"). The switches are 80n long with one fin to keep leakage of the 31 off units low at 125 C.

VMID comes from a PMOS diode (30 fins) over an NMOS diode (24 fins), both 40n long, sized for a low output resistance at VMID. The pump ties the 46 pF of the loop filter to VMID through its PRESET switch, and a small output resistance is what makes that preset settle in time.

## Ports

| Port | Direction | Function |
|---|---|---|
| IREF | in | 10 uA into the pin |
| ICP0 to ICP4 | in | pump current code, ICP0 is the LSB, logic levels 0 and VDD |
| IPUMP | out | sinks ICP*IREF/4 from the pump's diode-connected PMOS, 0.30 to 0.50 V |
| IRING | out | sinks 2*IREF from the ring's diode-connected PMOS, 0.30 to 0.50 V |
| VMID | out | about VDD/2 for the filter preset |
| VDD, VSS | supply | |

## Bias bench

The bias bench (benches/bias/bias.py) runs the bias cells alone at each corner, never the ring stages, and signs off five rows of the project's own. It makes twenty runs at ss and ff and twenty-two at tt, two at a time:

| Run | Deck | What it shows |
|---|---|---|
| Pump weights | bias_icp.sp | one operating point for each ICP code 1 to 31 with UP on and one with DN on, VCTRL and VC1 held at VMID; each current against code x IREF/4, with IREF = 10 uA/rspread fed through the bench's own PMOS mirror as in the loop decks |
| Release | bias_release.sp | detector, pump, filter and bias from the preset (PRESET on, RSTB low) through the release 30 ps after a REF edge, FB from a bench driver whose first edge comes on the next REF edge; the VCTRL move up to that edge |
| Carries | bias_ctr.sp | ring_bias alone with one PMOS and one NMOS starve device (768 fins each, drains at VDD/2) on VBP and VBN, through 127 and 128, 63 and 64, 191 and 192, 31 and 32, 15 and 16, 0 and 1, 254 and 255, both ways, for 40 us after the change |
| Settling | bias_settle.sp | the same load from power-up (supply, IREF, CTR 128 and PRESET ramped up together over 0.1 us from empty filters) and from a restart (CTR 78 to 128 with PRESET turned on) |
| Supply steps | bias_supply.sp | the same load at CTR 128 with PRESET off and VCTRL held at 0.35 V, IREF through the bench's mirror and the logic levels on the stepped supply, through a 100 ps supply step of 10 mV and of the largest size inside 0.665 to 0.735 V, each way the corner's supply leaves room for, for 40 us after the step |

Each code change and settling run holds VCTRL at VMID and takes the settled end values from an operating point at the new code. The carries and the settling runs use a 20 ns step limit and take a few seconds each. The release needs a 5 ps limit, because a 20 ps limit stops with a time step too small at the bench's IREF mirror.

The figures are:

- icp_weight_error_pct, the worst UP or DN error over the codes.
- release_step_mv, the largest VCTRL move from the release to the first FB edge.
- ctr_glitch_pct, the largest excursion of either starve current beyond a change's two end values, in percent of their mean.
- ctr_kick_ps, the peak phase error at the reference when the measured relative trajectory of each change drives the linear loop model (model/pll.py, deviation_response) at loop gain 0.8, on the nominal loop of the plan's "Loop" table with the corner's rspread and cspread and the detector's half-period sampling delay. The worst change sets it. The model runs 20 us past the end of a carry run, holding its last value.
- bias_settle_pct, the starve current's error from its settled value 0.3 us after the restart, when the band search starts, worst of power-up and the restart.
- supply_fast_pct_per_10mv and supply_settled_pct_per_10mv, the starve current's change 5 ns after the 10 mV step and once settled (an operating point at the new supply), in percent for 10 mV more VDD, the larger kind and way.
- supply_10mv_phase_ps, supply_up_phase_ps and supply_down_phase_ps, the peak phase error of the 10 mV step and of the largest step each way, through the loop model as for ctr_kick. The _slow_ figures feed the loop only the part of the trajectory that comes after 5 ns.
- supply_no_perr_mv, the largest step that sets no PERR, taking the peak phase error as linear in the step between the steps run. The _window figures take the bare PERR window as the threshold.

These figures have no rows. The specification gives the supply only as a range.

The ring's frequency is taken to change by the same fraction as its starving current. The ring follows only 0.8 to 0.97 of a change of its current, so ctr_glitch and ctr_kick err on the safe side.

Results of `signoff sim signoff/ecpll.toml bias --corner tt` on schematic transistors. The first column has the ring bias before the PRESET bypass (each CTR bit filtered on its switch gate, no bypass), the second the ring bias with the filters bypassed while PRESET is on and the bias chain at four times its current, with the same per-bit filters (merged from the ring bias's own branch).

| Figure | tt, before the bypass | tt, with the bypass | Limit |
|---|---|---|---|
| Pump weight error, worst (code 1, DN), pump with single-device sources | 4.53 % | 4.53 % | at most 5 % |
| IREF at the pin from the bench's mirror | 9.89 uA | 9.89 uA | |
| Release step | 0.019 mV | 0.019 mV | at most 10 mV |
| CTR glitch, worst (64 to 63, PMOS) | 8.02 % | 8.05 % | at most 0.25 % |
| CTR kick, worst (63 to 64, PMOS) | 1362 ps | 1359 ps | at most 50 ps |
| Bias settling after power-up, PMOS / NMOS | −48.9 / −48.3 % | −0.0005 / +0.0002 % | |
| Bias settling after the restart from CTR 78, PMOS / NMOS | −7.96 / −7.85 % | −0.0004 / +0.0002 % | |
| Bias settling, worst | 48.9 % | 0.0005 % | at most 0.5 % |
| CPU time (pump weights, release, ten carries, two settling runs) | 144 s (22, 42, 75, 5) | 177 s (22, 43, 105, 6) | about 200 s a corner |

The pump's error was largest at the lowest codes: +4.53 % at code 1 at tt, +7.51 % at ss and +5.17 % at ff, through +0.03 % at code 12 to −2.56 % at code 31 at tt. It came from the pump's own 1:1 mirror of IPUMP, whose diode and source sat at different drain voltages (pump notes, "Source offset at low codes"). The bias legs themselves stay within 0.4 % of the reference unit at every code and corner. With the self-cascode sources in the pump, `ECPLL_CORNER=C ECPLL_JOBS=1 build/venv/bin/python benches/bias/bias.py` gives the figures below on schematic transistors. The errors at single codes come from operating points of the same deck (bias_icp.sp).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Pump weight error, worst | 1.38 % (code 31, UP, low) | 3.51 % (code 31, UP, low) | 0.68 % (code 1, DN, high) | at most 5 % |
| UP error at code 1 / 12 / 31 | −0.19 / −0.90 / −1.38 % | +1.41 / −2.11 / −3.51 % | +0.65 / +0.07 / −0.31 % | |
| IREF at the pin from the bench's mirror | 9.89 uA (−1.09 %) | 8.48 uA (−2.53 %) | 11.74 uA (−0.18 %) | |
| Release step | 0.020 mV | 0.023 mV | 0.052 mV | at most 10 mV |
| Bias settling, worst | 0.0005 % | 0.015 % | 0.0012 % | at most 0.5 % |
| CPU time | 171 s | 146 s | 302 s | about 200 s a corner |

With the bottom devices at 1920n x 24 fins and the pump's larger mirror devices (pump notes), the same command gives the figures below. The operating points are those of the smaller devices (IREF at 381.8 mV against 382.8 mV, the bottom devices' drains at 125.6 mV against 126.6 mV, code 12 at tt), so the weights hold. Settling is slower, because IREF carries 213 fF instead of 31 fF and IPUMP 1.59 pF instead of 0.29 pF (device capacitances at code 12, tt), but it stays far inside its limit.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Pump weight error, worst | 1.37 % (code 31) | 3.47 % (code 31) | 0.68 % (code 1) | at most 5 % |
| IREF at the pin from the bench's mirror | 9.89 uA | 8.48 uA | 11.75 uA | |
| Release step | 0.020 mV | 0.023 mV | 0.052 mV | at most 10 mV |
| Bias settling, worst | 0.0017 % | 0.019 % | 0.0025 % | at most 0.5 % |
| CPU time | 145 s | 125 s | 221 s | about 200 s a corner |

Most of what is left at ss is the bench's IREF mirror. Against the current at the pin, ss reads +4.0 % at code 1 and −1.0 % at code 31. Of the +4.0 %, 3.3 % stays in the pump's mirror, whose diode top device has only 39 mV across it at 125 C and 2.1 uA, and 0.67 % is the 14 nA that the 30 off units leak at 125 C. The release step and the settling figures are those of the clean-clone sign-off run of 8608d07 to the digits the README gives (0.020, 0.023 and 0.052 mV, 0.0005, 0.015 and 0.0012 %).

With the pump-leg fault (tests/faults/bias_icp3_leg_weight.patch) applied by `git apply` to a copy of the tree, the bias bench at ss gave a worst error of −50.68 % at code 8 (DN), so icp_weight fails with it at the corner where the clean design is nearest its limit. Before the change the same fault gave −48.9 % at code 8 at tt. Regenerated for the 1920n x 24-fin bottom devices and applied with `patch -p1` to a copy under build/, it gives −50.69 % at code 8 (DN) at ss (`ECPLL_CORNER=ss ECPLL_JOBS=1 build/venv/bin/python benches/bias/bias.py` in the copy).

Before the bypass the carry, kick and settling figures reproduce the failures of design review M1 and M2. The bypass settles the bias well within the 0.3 us before the band search, from power-up and from a restart. The carry overshoot is that of the per-bit filters and stays until the DAC with one filter on its summed current is merged, so ctr_glitch and ctr_kick are on the pending list.

The development decks design/bias_tb.sp (code sweep, VMID preset) and bias_step.sp (code counted up once every 40 ns) still run with `python3 design/devrun.py`, but they only write waveforms. The figures once read from them came from analysis scripts that were not kept, so they are no longer given here.

## Supply steps and the end carries

A supply step moves the starving current twice. Within a few nanoseconds the lines and the unfiltered part of the V-to-I follow the supply. The supply part of the static current (R3 into VBS) then reaches the ring through the DAC's 6.6 us filter, and the current keeps moving for some 20 us. The supply-step runs show both on the bias alone. VCTRL is held at 0.35 V, the middle of the centring window, because the loop filter holds it through a step. The loop's answer comes from the loop model.

Results of `signoff sim signoff/ecpll.toml bias --corner C` on 27cecd0, schematic transistors. Changes are in percent of the starve current for 10 mV more VDD, the larger of the two kinds and of the two ways. The phase errors are peaks through the loop model at gain 0.8 with the corner's passives.

| Figure | tt | ss | ff |
|---|---|---|---|
| Steps run | ±10 and ±35 mV | +10 and +70 mV | −10 and −70 mV |
| Current 5 ns after the 10 mV step | +1.08 %/10 mV | +1.44 %/10 mV | +0.94 %/10 mV |
| Current settled | +2.23 %/10 mV | +2.65 %/10 mV | +2.05 %/10 mV |
| Phase error of the 10 mV step, whole trajectory / slow part | 730 / 54.5 ps | 1010 / 56.5 ps | 611 / 52.7 ps |
| Phase error of the largest step up, whole / slow | 2435 / 193 ps | 6343 / 415 ps | |
| Phase error of the largest step down, whole / slow | 2645 / 185 ps | | 4482 / 359 ps |
| Largest step without PERR, 44.5 ps threshold, whole / slow | 0.61 / 8.2 mV | 0.44 / 7.9 mV | 0.73 / 8.4 mV |
| Largest step without PERR, 98.9 ps threshold, whole / slow | 1.35 / 18.0 mV | 0.98 / 17.1 mV | 1.62 / 19.0 mV |

The response is close to linear in the step. At ff the 70 mV step gives +0.99 and +2.04 %/10 mV against +0.94 and +2.05 % for 10 mV (NMOS, bench log).

PERR sets for a phase offset of about its window less the reset pulse (detector notes, "PERR window"). The narrowest window measured is 98.9 ps at the fast and hot crossing, and the shortest reset pulse 54.4 ps at ff, so we take 44.5 ps as the threshold. The reset pulse at that crossing has not been measured and is probably longer, which would lower the threshold. The 98.9 ps figures compare the phase error with the bare window, as design review P2 and Q4 do. The static offset of the pump (up to about 16 ps at 3 sigma, pump notes) is left out of both.

The whole trajectory overstates the ring's phase error and the slow part understates it. The ring's swing falls with the supply, which speeds it at a held current, and this cancels most of the current's fast part. The ring bench's pushing (ring and bias on the stepped supply, 5 ns after a 20 mV sag) is −0.118, +0.258 and −0.275 % of f per 10 mV at tt, ss and ff in the worst band (README, ring bench table), against about 1 % of current here. The ring's frequency therefore moves by its fast pushing at once and then by the current's slow part through the filter. Through the same loop model this gives about 68, 190 and 161 ps per 10 mV at tt, ss and ff, with the ring bench's pushing as an abrupt step and the slow part of the table (settled less fast, 1.15, 1.20 and 1.11 %) as a first-order ramp of 330 kΩ × 20 pF × rspread × cspread (`build/venv/bin/python design/bias_supply.py estimate C RING_PCT SLOW_PCT`, for example `estimate ff -0.275 1.11`). The ring is taken to follow the whole of its current's slow part. This is arithmetic on figures of two benches, not a run of the ring through a step. The PERR offset at the corners is about 115, 80 and 137 ps (window less reset pulse, detector notes), so by linear scaling PERR sets from about 17 mV at tt, 4 mV at ss and 8 mV at ff, and from about 3 mV at the fast and hot crossing.

Design review P2 gave −1.1 % at 5 ns, −2.3 % settled and 55 ps for a 10 mV fall at ff. The current's change is of the same size, and the two differences have plain causes:

- The review held VCTRL at VMID, as the bench's carry decks do, so VCTRL fell with the supply. With VCTRL at VMID the same deck gives +1.06 / +1.22 % at 5 ns and +2.19 / +2.32 % settled (PMOS / NMOS), with VCTRL at 0.28, 0.35 and 0.42 V +0.78 to +0.96 % and +1.88 to +2.10 % (`ECPLL_CORNER=ff build/venv/bin/python design/bias_supply.py vctrl`, 16 CPU-s). In the loop the filter holds VCTRL, so the bench holds it too.
- The 55 ps matches the phase error of the slow part alone (1.2 % of current over 6.6 us). The bench gives 52.7 ps for the slow part of 1.1 %, and 611 ps when the current's whole trajectory drives the loop. For 70 mV down at ff the slow part gives 359 ps, against the review's 390 ps by linear extrapolation. The 18 mV at which design review Q4 reaches the 99 ps window is likewise the slow part against the bare window (17.1 to 19.0 mV here).

The end carries were added as design review P6 asks. CTR 0 to 1 carries the largest relative step, and it is now the worst kick at every corner: 9.23, 8.39 and 9.68 ps at tt, ss and ff (the review saw 9.7 ps at ff), against 8.93, 8.10 and 9.43 ps from the former carries (the same command on 44efd8a). The worst excursion is still 128 to 127, at 0.100, 0.100 and 0.095 %, so ctr_glitch does not move.

The four new carry runs and the supply runs took 33.2, 20.4 and 21.9 CPU-s at tt, ss and ff, and the bench's cpu_s went from 83.1 to 111.7, 68.3 to 81.0 and 117.6 to 138.0 s (same commands, run one after the other on a shared machine). The CTR smoothing fault (tests/faults/ctr_filter_cap.patch, applied to a clone of 27cecd0 with `make netlists`) still fails ctr_kick at tt, with 116.3 ps at CTR 0 to 1, and the pump-leg fault (tests/faults/bias_icp3_leg_weight.patch, the same way) fails icp_weight at tt with −50.27 % at code 8 (UP).

## Design failures

**Off-leg leakage at 125 C.** With 20n two-fin switches, code 0 still sank a visible current at ss and code 1 read several percent high, because 31 off units leaked through their switches. The switches were made 80n long with one fin.

**Mirror mismatch.** The first unit leg was a 40n four-fin top over an 80n one-fin bottom. Shifting one device at a time at tt showed that the bottom devices of the reference and the output set almost all of the code-16 current's spread. Both devices were scaled up eight and four times in fins and in length together (640n x 8 and 160n x 16).

**Singular matrix in the DC sweeps.** The runner rejects any run that prints a singular-matrix warning. The DC sweep after each code change printed them at the IREF and bench mirror nodes, and at ff also at the internal nodes of off legs, before gmin stepping recovered. A .nodeset near the mirror bias cleared the first kind, and shunting every node with 10 Gohm (.option rshunt, at most 50 pA) cleared the second.

**Operating point at ff.** With any code bit off, the operating point of a deck holding the block fails at ff (-40 C) with a time step too small, while the same deck with every bit on, or at tt, solves. The likely cause is that the internal nodes of the off legs carry almost no current at -40 C, so the solver cannot place them. Every deck that includes the block must set `.option rshunt=1e10`, as both bias benches do, and this was checked with the loop benches' IREF source at ff.

**Transient aborts on code edges.** A transient that toggles the ICP bits with 20 ps edges stops with a time step too small at the IREF node (or at the bench mirror gate) when the step is limited to 0.2 ns. A limit of 50 ps runs through, so bias_step.sp uses it. The codes are static in every loop run, so this only matters for benches that move the code.

**A supply step of a few millivolts sets PERR.** The supply part of the static current comes from VDD through R3 and reaches the ring through the DAC's filter, while the ring's own swing answers at once. The slow part is about 1.1 % of current per 10 mV and the ring's fast pushing 0.07 to 0.28 % of f per 10 mV, and through the loop each gives more phase error per 10 mV than the PERR offset allows at ss and at the fast and hot crossing (section "Supply steps and the end carries"). Not fixed yet. The fix planned is a ring whose fast and settled supply responses are small and equal (architecture, "Ring and bands"), for example R3 taken from a supply-independent node and a regulated ring supply.

## Open items

- Decks still need `.option rshunt=1e10` for the operating point at ff. A cure inside the block, such as a defined state for the off legs, is not done yet.
- The mirror's mismatch has not been measured. A seeded delvtrand bench over the flattened legs is still to be written.
- VMID sits below VDD/2, because the diode stack follows the NMOS and PMOS thresholds separately.
- The VMID stack draws its current at all times. A power-down input would save most of the block's own power once the loop is locked.
- Noise of the pump current has not been simulated.
- The ring's phase error through a supply step is only estimated, from the ring bench's fast pushing and this bench's slow part. No run drives the ring through a step for the 20 us that the filter takes.
- The PERR offset at the fast and hot crossing takes the reset pulse of ff (54.4 ps). The pulse at that crossing has not been measured.
