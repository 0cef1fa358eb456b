"""Reset values of the register block that the loop benches and the model must use."""

# Pump code by feedback ratio, Icp = code * IREF/4. The chip does not know its corner, so one
# code per ratio is set to centre the loop gain Icp*R*Kvco/N on its nominal value (40 uA,
# 11 kOhm, 150 MHz/V at N = 4, that is Icp * Kvco/f = 15 uA/V) over the centring window.
# The ring bench of the reworked ring gives Kvco/f of 0.51 to 0.56 /V at tt, 0.45 to 0.52 /V at
# ss and 0.53 to 0.58 /V at ff over the three targets and VCTRL 0.28 to 0.42 V, nearly the same
# at every target, so code 12 (30 uA) puts the gain at 0.91 to 1.15 of nominal before the Icp
# spread. The register block in rtl/ carries the same three values.
ICP_CODE = {3: 12, 4: 12, 5: 12}
ICP_STEP_A = 2.5e-6

# NSEL code by ratio
NSEL_CODE = {3: 0, 4: 1, 5: 2}

# CTR centring DAC at reset
CTR_MID = 128
