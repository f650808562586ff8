from common import BenchError, compose, report, simulate, values, write_constants

BBPD_DECK = "bench/tb_bbpd.sp"

# skews in ps that must decide up (fb late) and dn, and those whose resolution time is the decision delay
SIGNS = {"p10ps": 1, "m10ps": 0, "p100ps": 1, "m100ps": 0}
DELAY_CASES = ("p3ps", "m3ps")


# the cases that this bench reads, and the offset to 0.08 ps, well inside its 3 ps budget
DECK_PARAMS = {"full": 0, "steps": 8}


def bbpd_run(_=None):
    return simulate("bbpd", compose(BBPD_DECK, params=DECK_PARAMS))


def bbpd(log):
    """Offset and decision delay of the phase detector, written to tables/bbpd.txt."""
    found = values(log)
    names = ["offset_ps", "hysteresis_ps"] + [f"sign_{case}" for case in SIGNS]
    names += [f"t_resolve_{case}_ns" for case in DELAY_CASES]
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{BBPD_DECK} printed no {', '.join(missing)}")

    wrong = [case for case, sign in SIGNS.items() if found[f"sign_{case}"] != sign]
    if wrong:
        raise BenchError(f"the phase detector decides the wrong way at {', '.join(wrong)}")

    # tb_bbpd bisects the offset between -10 and 10 ps, so an end of that span means no flip was found
    offset = found["offset_ps"]
    if not abs(offset) < 9.99:
        raise BenchError(f"the offset search ended at {offset} ps, the end of its span")
    delay = max(found[f"t_resolve_{case}_ns"] for case in DELAY_CASES)
    if not 0 < delay < 10:
        raise BenchError(f"a decision delay of {delay} ns is not a resolved decision")

    write_constants("bbpd.txt", {"offset_ps": offset, "delay_ns": delay})
    report("bbpd_offset_ps", offset, 4)
    report("bbpd_hysteresis_ps", found["hysteresis_ps"], 3)
    report("bbpd_delay_ns", delay, 4)
