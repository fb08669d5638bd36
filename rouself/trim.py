# ============================================================================
# trim.py  production trim of the wake-up threshold
# ============================================================================
#
# The same procedure serves the testbenches and a production tester. Either
# supplies a probe with one method:
#
#     probe.read(code, carrier_mv, dwell_s, read_s) -> bool
#
# which applies trim[4:0] = code and a steady carrier of carrier_mv peak at
# lf_in (0 for none), waits dwell_s, and returns the data pin's majority
# level over the last read_s of the dwell. Each read starts from the part
# settled at its code, because a code step on a running part kicks det_rep
# for longer than the dwell.

from dataclasses import dataclass, field

TARGET_MV = 1.65
DWELL_S = 1e-3
READ_S = 0.2e-3
BITS = 5
TOP_CODE = (1 << BITS) - 1


class TrimRejected(Exception):
    pass


@dataclass
class TrimResult:
    code: int
    reads: list = field(default_factory=list)


def trim(probe, target_mv=TARGET_MV, dwell_s=DWELL_S, read_s=READ_S):
    reads = []

    def read(code, carrier_mv):
        level = probe.read(code, carrier_mv, dwell_s, read_s)
        if level not in (True, False):
            raise TrimRejected(f"probe returned {level!r} for code {code}, not a level")
        reads.append((code, carrier_mv, bool(level)))
        return level

    # Binary search, most significant bit first
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if not read(trial, target_mv):
            code = trial

    # Range ends
    if code == TOP_CODE:
        raise TrimRejected(f"out of range: data stays low at code {TOP_CODE} "
                           f"with {target_mv} mV applied")
    if code == 0 and read(0, target_mv):
        raise TrimRejected(f"out of range: data is high at code 0 with {target_mv} mV "
                           "applied, so the part is too sensitive at every code")
    result = code + 1

    # Quiet check
    if read(result, 0.0):
        raise TrimRejected(f"data is high with no carrier at code {result}")

    return TrimResult(result, reads)
