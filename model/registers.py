"""Reset values of the register block that the loop benches and the model must use."""

# Pump code by feedback ratio, Icp = code * IREF/4. The chip does not know its corner, so one
# code per ratio holds Icp * (Kvco/f) near the nominal 40 uA * 0.375 /V (40 uA, 150 MHz/V at
# N = 4). The codes follow the ring's Kvco/f at each target at tt, and the register block in
# rtl/ carries the same three values.
ICP_CODE = {3: 12, 4: 12, 5: 12}
ICP_STEP_A = 2.5e-6

# NSEL code by ratio
NSEL_CODE = {3: 0, 4: 1, 5: 2}

# CTR centring DAC at reset
CTR_MID = 128
