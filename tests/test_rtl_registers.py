import re
from pathlib import Path

import registers

ROOT = Path(__file__).resolve().parent.parent


def rtl_reset_values():
    text = (ROOT / "rtl" / "ecpll_regs.sv").read_text()
    values = {}
    for name, width, value in re.findall(r"localparam\s+logic\s+\[\d+:0\]\s+(\w+)\s*=\s*(\d+)'d(\d+);", text):
        values[name] = int(value)
    return values


def test_pump_codes_agree():
    values = rtl_reset_values()
    assert {ratio: values[f"ICP_RESET_N{ratio}"] for ratio in (3, 4, 5)} == registers.ICP_CODE


def test_reset_ratio_is_a_known_code():
    assert rtl_reset_values()["NSEL_RESET"] in registers.NSEL_CODE.values()


def test_ctr_mid_scale_agrees():
    text = (ROOT / "rtl" / "ecpll_centring.sv").read_text()
    match = re.search(r"CTR_MID\s*=\s*8'd(\d+);", text)
    assert match and int(match.group(1)) == registers.CTR_MID
