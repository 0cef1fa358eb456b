"""Reset values of the register block that the loop benches and the model must use."""

# Pump code by feedback ratio, Icp = code * IREF/4. The chip does not know its corner, so one
# code per ratio is set to centre the loop gain Icp*R*Kvco/N on its nominal value (40 uA,
# 11 kOhm, 150 MHz/V at N = 4, that is Icp * Kvco/f = 15 uA/V) over the centring window.
# The model bench at tt measured Kvco/f of 0.46 /V at VCTRL 0.28 V and 0.32 /V at 0.42 V at
# all three targets, and 2.46 uA a step with 4.9 % sigma, so code 16 (39 uA) puts the gain at
# 0.70 to 1.41 of nominal with the Icp spread, about centred. Code 20 gave 0.87 to 1.77.
# The register block in rtl/ carries the same three values.
ICP_CODE = {3: 16, 4: 16, 5: 16}
ICP_STEP_A = 2.5e-6

# NSEL code by ratio
NSEL_CODE = {3: 0, 4: 1, 5: 2}

# CTR centring DAC at reset
CTR_MID = 128
