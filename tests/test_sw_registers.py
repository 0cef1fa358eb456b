import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def header_values(text):
    """Numeric #define values of the driver's register header, expressions of them included."""
    values = {}
    for name, expression in re.findall(r"^#define\s+(ECPLL_\w+)\s+(.+?)\s*$", text, flags=re.M):
        if name == "ECPLL_REGS_H":
            continue
        expression = re.sub(r"\b(0x[0-9A-Fa-f]+|\d+)u\b", r"\1", expression)
        for known, value in values.items():
            expression = re.sub(rf"\b{known}\b", str(value), expression)
        if not re.fullmatch(r"[0-9xA-Fa-f|()\s]+", expression):
            raise ValueError(f"{name}: cannot read {expression!r}")
        values[name] = eval(expression)
    return values


def rtl_values(text):
    values = {}
    for name, base, digits in re.findall(
            r"localparam\s+logic\s+\[\d+:0\]\s+(\w+)\s*=\s*\d+'([dhb])([0-9A-Fa-f_]+);", text):
        values[name] = int(digits.replace("_", ""), {"d": 10, "h": 16, "b": 2}[base])
    return values


def rtl_status_bits(text):
    """STATUS bit names from the RTL's concatenation, bit 0 first."""
    match = re.search(r"assign\s+status\s*=\s*\{([^}]*)\};", text)
    if not match:
        raise ValueError("no status concatenation in the register block")
    fields = [field.strip() for field in match.group(1).split(",")]
    return [field.upper() for field in reversed(fields)]


@pytest.fixture(scope="module")
def header():
    return header_values((ROOT / "sw" / "ecpll_regs.h").read_text())


@pytest.fixture(scope="module")
def rtl_text():
    return (ROOT / "rtl" / "ecpll_regs.sv").read_text()


@pytest.mark.parametrize("name", ["RATIO", "ICP_N3", "ICP_N4", "ICP_N5", "STATUS", "BAND", "CTR",
                                  "TRIM"])
def test_addresses_agree(header, rtl_text, name):
    assert header[f"ECPLL_REG_{name}"] == rtl_values(rtl_text)[f"ADDR_{name}"]


def test_reset_values_agree(header, rtl_text):
    rtl = rtl_values(rtl_text)
    assert header["ECPLL_RATIO_RESET"] == rtl["NSEL_RESET"]
    assert {header["ECPLL_ICP_RESET"]} == {rtl[f"ICP_RESET_N{n}"] for n in (3, 4, 5)}
    assert header["ECPLL_STATUS_CLEARABLE"] == rtl["STATUS_CLEARABLE"]


def test_status_bits_agree(header, rtl_text):
    bits = rtl_status_bits(rtl_text)
    named = [(position, field) for position, field in enumerate(bits) if field != "1'B0"]
    assert len(named) == 7
    for position, field in named:
        assert header[f"ECPLL_STATUS_{field}"] == 1 << position, field


def test_status_bits_read_in_order():
    text = "assign status = {1'b0, bad_write, trim_fail, lock_timeout, band_fail, ready, lol, lock};"
    assert rtl_status_bits(text)[:3] == ["LOCK", "LOL", "READY"]
    assert rtl_status_bits(text)[6] == "BAD_WRITE"


def test_swapped_status_bits_are_caught(rtl_text):
    swapped = rtl_text.replace("ready, lol, lock}", "lol, ready, lock}")
    header = header_values((ROOT / "sw" / "ecpll_regs.h").read_text())
    with pytest.raises(AssertionError):
        test_status_bits_agree(header, swapped)


def test_missing_status_concatenation_fails():
    with pytest.raises(ValueError):
        rtl_status_bits("module ecpll_regs; endmodule")


def test_unreadable_define_fails():
    with pytest.raises(ValueError):
        header_values("#define ECPLL_REG_RATIO (1u << SHIFT)\n")


def test_expressions_of_defines():
    values = header_values("#define ECPLL_A 0x02u\n#define ECPLL_B 0x40u\n"
                           "#define ECPLL_C (ECPLL_A | ECPLL_B)\n")
    assert values["ECPLL_C"] == 0x42
