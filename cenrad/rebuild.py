"""Every code of the DAC rebuilt from the linearity set played on transistors."""

import numpy as np

from cenrad import linearity

BITS = linearity.BITS
CODES = linearity.CODES
UNIT_OHMS = 16e3
VREF = 1.4
VCM = 0.9


class RebuildError(ValueError):
    pass


def bit_matrix(codes):
    """One row a code, one column a bit, bit 0 first."""
    return (np.asarray(codes, dtype=int)[:, None] >> np.arange(BITS)) & 1


def pairs():
    return [(j, k) for j in range(BITS) for k in range(j + 1, BITS)]


def set_codes():
    """Code 0, the ten single bits and the 45 bit pairs."""
    return [0] + [1 << k for k in range(BITS)] + [(1 << j) | (1 << k) for j, k in pairs()]


class Ladder:
    """Nodal model of the R-2R ladder with its switches and feedback units.

    Rung 9 is vref, and series unit k joins rung k to rung k - 1. Leg k runs from
    rung k through its two units and one of its two switches to vgp (bit 0) or vgn
    (bit 1); the terminating leg runs from rung 0 through two units and the dummy to
    vgp. Ideal converters hold both virtual grounds, so outp = vgp - rf_p i_p and
    outn = vgn - rf_n i_n, where i_p and i_n are the currents the legs deliver.
    Resistances are in ohms; the defaults are the ideal ladder.
    """

    def __init__(self, series=None, legs=None, termination=None, switch_p=None, switch_n=None,
                 dummy=0.0, feedback=(UNIT_OHMS, UNIT_OHMS), vref=VREF):
        def unit_array(values, count, default):
            array = np.full(count, default, dtype=float) if values is None else np.asarray(values, dtype=float)
            if array.shape != (count,) or np.any(array < 0):
                raise RebuildError(f"need {count} resistances of zero or more")
            return array

        self.series = unit_array(series, BITS - 1, UNIT_OHMS)  # series[k - 1] joins rung k to k - 1
        self.legs = unit_array(legs, BITS, 2 * UNIT_OHMS)
        self.termination = 2 * UNIT_OHMS if termination is None else float(termination)
        self.switch_p = unit_array(switch_p, BITS, 0.0)
        self.switch_n = unit_array(switch_n, BITS, 0.0)
        self.dummy = float(dummy)
        self.feedback = tuple(float(value) for value in feedback)
        self.vref = float(vref)

    def currents(self, codes, vgp=VCM, vgn=VCM):
        """Current that the legs deliver into vgp and into vgn at each code, with vgp
        and vgn given a code or for all."""
        bits = bit_matrix(codes).astype(float)
        count = len(bits)
        vgp = np.broadcast_to(np.asarray(vgp, dtype=float), (count,))
        vgn = np.broadcast_to(np.asarray(vgn, dtype=float), (count,))

        # leg conductances, each on the side its bit picks
        leg_ohms = self.legs + np.where(bits > 0, self.switch_n, self.switch_p)
        leg_g = 1.0 / leg_ohms
        leg_end = np.where(bits > 0, vgn[:, None], vgp[:, None])
        term_g = 1.0 / (self.termination + self.dummy)
        series_g = 1.0 / self.series

        # nodal equations of rungs 0 to 8
        nodes = BITS - 1
        matrix = np.zeros((count, nodes, nodes))
        source = np.zeros((count, nodes))
        for k in range(nodes):
            matrix[:, k, k] += leg_g[:, k]
            source[:, k] += leg_g[:, k] * leg_end[:, k]
        matrix[:, 0, 0] += term_g
        source[:, 0] += term_g * vgp
        for k in range(1, BITS):
            g = series_g[k - 1]
            upper = k
            lower = k - 1
            matrix[:, lower, lower] += g
            if upper < nodes:
                matrix[:, upper, upper] += g
                matrix[:, upper, lower] -= g
                matrix[:, lower, upper] -= g
            else:
                source[:, lower] += g * self.vref
        rungs = np.linalg.solve(matrix, source[:, :, None])[:, :, 0]
        rungs = np.concatenate([rungs, np.full((count, 1), self.vref)], axis=1)

        # currents into each virtual ground
        leg_current = leg_g * (rungs - leg_end)
        current_n = np.sum(leg_current * bits, axis=1)
        current_p = np.sum(leg_current * (1 - bits), axis=1) + term_g * (rungs[:, 0] - vgp)
        return current_p, current_n

    def output(self, codes, vgp=VCM, vgn=VCM):
        """v(outp) - v(outn) for each code, with vgp and vgn given a code or for all."""
        current_p, current_n = self.currents(codes, vgp, vgn)
        outp = vgp - self.feedback[0] * current_p
        outn = vgn - self.feedback[1] * current_n
        return outp - outn


def sensitivity(codes=None, ladder=None):
    """d vout / d (vgp - vgn) of each code, both grounds moving apart about vcm."""
    codes = np.arange(CODES) if codes is None else np.asarray(codes)
    ladder = Ladder() if ladder is None else ladder
    step = 1e-3
    apart = ladder.output(codes, VCM + step / 2, VCM - step / 2)
    together = ladder.output(codes, VCM, VCM)
    return (apart - together) / step


def check_set(codes):
    """Index of each code of the set in a played list; fails on a missing,
    repeated or foreign code."""
    codes = [int(code) for code in codes]
    wanted = set(set_codes())
    repeated = sorted({code for code in codes if codes.count(code) > 1})
    missing = sorted(wanted - set(codes))
    foreign = sorted(set(codes) - wanted)
    if repeated:
        raise RebuildError(f"the linearity set holds codes {repeated} more than once")
    if missing:
        raise RebuildError(f"the linearity set lacks codes {missing}")
    if foreign:
        raise RebuildError(f"codes {foreign} are not in the linearity set")
    return {code: index for index, code in enumerate(codes)}


def quadratic_form(codes, levels):
    """v0, s_k and p_jk of the set's levels."""
    where = check_set(codes)
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (len(where),) or not np.all(np.isfinite(levels)):
        raise RebuildError("need one finite level for each code of the set")
    level = {code: levels[index] for code, index in where.items()}
    v0 = level[0]
    single = np.array([level[1 << k] - v0 for k in range(BITS)])
    pair = np.zeros((BITS, BITS))
    for j, k in pairs():
        pair[j, k] = level[(1 << j) | (1 << k)] - level[1 << j] - level[1 << k] + v0
    return v0, single, pair


def evaluate(v0, single, pair, codes=None):
    """The quadratic form at each code."""
    codes = np.arange(CODES) if codes is None else np.asarray(codes)
    bits = bit_matrix(codes).astype(float)
    return v0 + bits @ single + np.einsum("cj,jk,ck->c", bits, pair, bits)


def rebuild(codes, vout, vg, ladder=None):
    """All 1024 output levels from the played set.

    With both virtual grounds fixed, the settled output is a quadratic form in the bits,
    which code 0, the single bits and the pairs fix. In a transient vgp - vgn drifts, so
    its share is taken out of each played code first and put back for every code from a
    straight-line fit of vgp - vgn against the output.

    codes, vout and vg are the set's codes in the order played, the settled output
    and vgp - vgn at each. Returns the levels, the levels at equal virtual grounds,
    the sensitivity of each code and the fit of vg against the output.
    """
    codes = np.asarray(codes, dtype=int)
    vout = np.asarray(vout, dtype=float)
    vg = np.broadcast_to(np.asarray(vg, dtype=float), vout.shape)
    if vout.shape != codes.shape:
        raise RebuildError(f"{len(codes)} codes but {vout.size} output levels")
    if not np.all(np.isfinite(vg)):
        raise RebuildError("a vgp - vgn value is not finite")
    check_set(codes)
    slope_all = sensitivity(None, ladder)

    # output at equal virtual grounds, u = vout - S vg
    equal = vout - slope_all[codes] * vg
    v0, single, pair = quadratic_form(codes, equal)
    equal_all = evaluate(v0, single, pair)

    # vg = a + b vout over the set, then v = u + S (a + b v) at every code
    b, a = np.polyfit(vout, vg, 1) if np.ptp(vout) > 0 else (0.0, float(np.mean(vg)))
    levels = (equal_all + slope_all * a) / (1.0 - slope_all * b)
    return {
        "levels": levels,
        "equal": equal_all,
        "sensitivity": slope_all,
        "vg_offset": float(a),
        "vg_slope": float(b),
    }


def played_check(result, codes, vg):
    """The rebuilt output of check codes at the vgp - vgn each was played with."""
    codes = np.asarray(codes, dtype=int)
    return result["equal"][codes] + result["sensitivity"][codes] * np.asarray(vg, dtype=float)
