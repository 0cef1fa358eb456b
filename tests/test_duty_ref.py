import numpy as np
import pytest

import duty_ref
import dutytrim

VDD = 0.7
STEP = 4e-12
EDGE = 20e-12
CKC_HZ = 4.5e9
# the comparator of the made-up run says "above" from code +2 with CHOP low and from +7 with
# CHOP high, so the two searches end at +1 and +6 and the logic applies +4
ABOVE_FROM = {0: dutytrim.MID + 2, 1: dutytrim.MID + 7}


def duty_law(code):
    return 0.4831 + 0.0035 * (code - dutytrim.MID)


def ramp(t, times, rising):
    """A logic waveform that switches at each of the times with 20 ps edges."""
    v = np.full(t.shape, 0.0 if rising[0] else VDD)
    for time, up in zip(times, rising):
        part = np.clip((t - time + EDGE / 2) / EDGE, 0, 1)
        v = np.where(t >= time - EDGE / 2, VDD * part if up else VDD * (1 - part), v)
    return v


def made_up_run(stop=duty_ref.STOP, flip_first_sample=True):
    """Vectors of a run whose logic follows the search, with DHI from the comparator law above.
    The first sample of every decision reads the other way, which the majority must outvote."""
    t = np.arange(0.0, stop + STEP / 2, STEP)
    edges = duty_ref.REF_FIRST + duty_ref.REF_PERIOD * np.arange(int(stop / duty_ref.REF_PERIOD) + 1)
    edges = edges[edges < stop - duty_ref.REF_PERIOD / 2]
    ref_times = np.sort(np.concatenate((edges, edges + duty_ref.REF_PERIOD / 2)))
    data = {"time": t, "ref": ramp(t, ref_times, [True, False] * len(edges)),
            "clken": ramp(t, [duty_ref.CLKEN_RISE], [True])}

    # the logic's codes, CHOP and DHI, decision by decision
    schedule = duty_ref.schedule(edges, duty_ref.CLKEN_RISE)
    searches = [dutytrim.Search(), dutytrim.Search()]
    code_changes, codes, chops = [0.0], [dutytrim.MID], [0]
    dhi_times, dhi_values = [], []
    for number, (samples, decided) in enumerate(schedule):
        chop = number // dutytrim.BITS
        search = searches[chop]
        above = search.applied >= ABOVE_FROM[chop]
        for k, edge in enumerate(samples):
            said = above if (k or not flip_first_sample) else not above
            # DHI moves 40 ps after the edge before the sample, as the comparator output does
            dhi_times.append(edge - duty_ref.REF_PERIOD + 40e-12)
            dhi_values.append(int(said) ^ chop)
        search.decide(above)
        following = searches[1].applied if number == dutytrim.BITS - 1 else search.applied
        code_changes.append(decided + 30e-12)
        codes.append(following if not searches[1].done else None)
        chops.append(1 if number >= dutytrim.BITS - 1 else 0)
    final, fail = dutytrim.final_code(searches[0].end, searches[1].end) if searches[1].done else (None, 0)
    if final is not None:
        codes[-1] = final

    code_at = np.array(codes[:len(code_changes)], dtype=object)
    index = np.searchsorted(code_changes, t, side="right") - 1
    for k in range(6):
        bits = np.array([(dutytrim.pins(c) >> k) & 1 for c in code_at])[index]
        data[f"trim{k}"] = VDD * bits.astype(float)
    data["chop"] = VDD * np.array(chops, dtype=float)[index]
    dhi_index = np.searchsorted(dhi_times, t, side="right") - 1
    data["dhi"] = VDD * np.where(dhi_index >= 0, np.array(dhi_values + [0])[dhi_index], 0).astype(float)
    done_at = code_changes[-1] if final is not None else stop + 1
    data["done"] = VDD * (t >= done_at)
    data["fail"] = VDD * (t >= done_at) * int(fail)

    # CLKOUT at the duty of the code on the pins
    duty = np.array([duty_law(c) for c in code_at])[index]
    # phase from -1/4 so that neither edge of a pulse wraps
    phase = (t * CKC_HZ + 0.25) % 1.0 - 0.25
    slope = EDGE * CKC_HZ
    data["clkout"] = VDD * np.clip(np.minimum((phase + slope / 2) / slope,
                                              (duty + slope / 2 - phase) / slope), 0, 1)
    data["clkout"] *= t > duty_ref.CLKEN_RISE
    return data


@pytest.fixture(scope="module")
def run():
    return made_up_run()


def copy(data):
    return {name: vector.copy() for name, vector in data.items()}


def value(out, name):
    found = [v for n, v in out if n == name]
    assert len(found) == 1, name
    return found[0]


# Whole run

def test_known_run_gives_the_ends_and_the_applied_code(run):
    out = duty_ref.figures(run, VDD, duty_ref.STOP)
    assert value(out, "code_chop0") == 1
    assert value(out, "code_chop1") == 6
    assert value(out, "code_final") == 4
    assert value(out, "trim_fail") == 0
    assert value(out, "done") == 1
    assert value(out, "done_ns") == pytest.approx(2665.03, abs=0.02)
    assert value(out, "duty_before_pct") == pytest.approx(48.31, abs=0.02)
    assert value(out, "duty_after_pct") == pytest.approx(49.71, abs=0.02)


def test_each_decision_time_code_and_majority(run):
    out = duty_ref.figures(run, VDD, duty_ref.STOP)
    assert value(out, "decision1_ns") == pytest.approx(245.0, abs=0.01)
    assert value(out, "decision12_ns") == pytest.approx(2665.0, abs=0.01)
    assert value(out, "decision2_ns") - value(out, "decision1_ns") == pytest.approx(220.0, abs=0.01)
    # CHOP low: 0 below, +16 above, +8 above, +4 above, +2 above, +1 below
    assert [value(out, f"decision{k}_code") for k in range(1, 7)] == [0, 16, 8, 4, 2, 1]
    assert [value(out, f"decision{k}_above") for k in range(1, 7)] == [0, 1, 1, 1, 1, 0]
    assert [value(out, f"decision{k}_chop") for k in (6, 7)] == [0, 1]
    assert value(out, "decision1_above_samples") == 1
    assert value(out, "decision2_above_samples") == 15
    assert value(out, "decision2_duty_pct") == pytest.approx(100 * duty_law(48), abs=0.02)


def test_majority_of_exactly_half_is_above(run):
    # the last decision, whose result no later trial shows on the pins; CHOP is high there, so
    # DHI low says "above"
    data = copy(run)
    t = data["time"]
    samples, _ = duty_ref.schedule(duty_ref.measure.crossings(t, data["ref"], VDD / 2, "rise"),
                                   duty_ref.CLKEN_RISE)[-1]
    for count, majority in ((8, 1), (7, 0), (9, 1)):
        for k, edge in enumerate(samples):
            data["dhi"][(t > edge - 1e-9) & (t < edge + 1e-9)] = 0.0 if k < count else VDD
        found, _, _ = duty_ref.decisions(data, VDD)
        assert found[-1]["above"] == count
        assert found[-1]["majority"] == majority


def test_saturated_search_applies_its_end_and_fails():
    global ABOVE_FROM
    kept = ABOVE_FROM
    ABOVE_FROM = {0: 0, 1: dutytrim.MID + 7}
    try:
        out = duty_ref.figures(made_up_run(), VDD, duty_ref.STOP)
    finally:
        ABOVE_FROM = kept
    assert value(out, "code_chop0") == -32
    assert value(out, "code_final") == -31
    assert value(out, "trim_fail") == 1


# Broken runs

def test_run_that_stops_early_fails_and_its_partial_is_read(run):
    data = {name: vector[run["time"] <= 1.2e-6] for name, vector in run.items()}
    with pytest.raises(dutytrim.DutyError):
        duty_ref.figures(data, VDD, duty_ref.STOP)
    out = duty_ref.partial(data, VDD)
    assert value(out, "decisions") == 5
    assert value(out, "reached_ns") == pytest.approx(1200, abs=0.01)


def test_undecided_dhi_fails(run):
    data = copy(run)
    t = data["time"]
    data["dhi"][(t > 640e-9) & (t < 660e-9)] = VDD / 2
    with pytest.raises(dutytrim.DutyError, match="DHI"):
        duty_ref.figures(data, VDD, duty_ref.STOP)


def test_pins_against_the_search_fail(run):
    data = copy(run)
    t = data["time"]
    # a wrong TRIM0 during the fifth decision
    data["trim0"][(t > 900e-9) & (t < 1100e-9)] = VDD - data["trim0"][(t > 900e-9) & (t < 1100e-9)]
    with pytest.raises(dutytrim.DutyError):
        duty_ref.figures(data, VDD, duty_ref.STOP)


def test_missing_done_fails(run):
    data = copy(run)
    data["done"][:] = 0.0
    with pytest.raises(dutytrim.DutyError, match="DONE"):
        duty_ref.figures(data, VDD, duty_ref.STOP)


def test_missing_vector_fails(run):
    data = copy(run)
    del data["clkout"]
    with pytest.raises(KeyError):
        duty_ref.figures(data, VDD, duty_ref.STOP)


def test_second_clken_edge_fails(run):
    data = copy(run)
    t = data["time"]
    data["clken"][(t > 100e-9) & (t < 110e-9)] = 0.0
    with pytest.raises(dutytrim.DutyError, match="CLKEN"):
        duty_ref.figures(data, VDD, duty_ref.STOP)


# Pieces

def test_code_from_pins_inverts_the_logic_pins():
    for code in range(1, dutytrim.TOP + 1):
        assert duty_ref.code_from_pins(dutytrim.pins(code)) == code
    assert duty_ref.code_from_pins(0) == dutytrim.MID
    assert duty_ref.code_from_pins(0b000011) == dutytrim.MID - 3
    assert duty_ref.code_from_pins(0b100011) == dutytrim.MID + 3
    with pytest.raises(dutytrim.DutyError):
        duty_ref.code_from_pins(64)


def test_schedule_edges():
    edges = 5e-9 + 10e-9 * np.arange(300)
    found = duty_ref.schedule(edges, 3e-9)
    assert len(found) == 12
    samples, decided = found[0]
    assert samples[0] == pytest.approx(95e-9) and decided == pytest.approx(245e-9)
    assert len(samples) == 16
    assert found[11][1] == pytest.approx(2665e-9)
    assert len(duty_ref.schedule(edges[:46], 3e-9)) == 1
    with pytest.raises(dutytrim.DutyError):
        duty_ref.schedule(edges[::-1], 3e-9)


def test_level_reads_rails_and_refuses_the_middle():
    t = np.linspace(0, 1e-9, 11)
    v = np.array([0, 0, 0, 0.35, 0.7, 0.7, 0.7, 0.7, 0.7, 0, 0])
    assert list(duty_ref.level(t, v, [0.1e-9, 0.5e-9, 1e-9], VDD, "x")) == [0, 1, 0]
    with pytest.raises(dutytrim.DutyError):
        duty_ref.level(t, v, [0.3e-9], VDD, "x")
    with pytest.raises(dutytrim.DutyError):
        duty_ref.level(t, v, [1.5e-9], VDD, "x")


def test_log_check(run):
    found, _, edges = duty_ref.decisions(run, VDD)
    lines = []
    for item in found:
        index = int(np.searchsorted(edges, item["time"]))
        for edge, dhi in zip(edges[index - 15:index + 1], item["dhi"]):
            lines.append(f"logic {round(edge * 1e12 + 8)} ps: dhi {dhi} trim 100000 chop 0 done 0 fail 0 state 2")
    duty_ref.check_log("\n".join(lines), found, edges, VDD)
    wrong = "\n".join(lines).replace("dhi 0", "dhi 1", 1)
    with pytest.raises(dutytrim.DutyError, match="sampled DHI"):
        duty_ref.check_log(wrong, found, edges, VDD)
    with pytest.raises(dutytrim.DutyError):
        duty_ref.check_log("\n".join(lines[:100]), found, edges, VDD)
    with pytest.raises(dutytrim.DutyError):
        duty_ref.check_log("", found, edges, VDD)


def test_checkpoints_delete_each_stop_before_the_next():
    first, steps = duty_ref.control(1e-6)
    assert first == "stop when time > 2.5000e-07"
    lines = steps.splitlines()
    assert lines.count("resume") == 3
    assert lines.count("delete all") == 3
    assert lines[-2:] == ["write part.raw", "shell mv -f part.raw out.raw"]
    assert "stop when time > 7.5000e-07" in lines
