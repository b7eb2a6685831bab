# ============================================================================
# icp_table.py: the pump current's one table and the icp rule's constant
# ============================================================================
"""The pump current of each icp[2:0] code and the icp rule, from which
ip/ge_cp.spice's DAC segments, rtl/ge_icp.sv's thresholds (model/gen_ge_icp.py),
the model, the spe bench's current table and the jitter estimate follow.

ge_cp mirrors its ib into units of ib / 10; code k turns on UNITS[k] units.
ib is ge_bias's ib_cp, core C's V/R current: 13/36 VDD over a resistor of
R1's type (res_high_po_1p41), so that I_cp x R1 holds over the res corners
and temperature and follows VDD. The loop's crossing goes as

    f_c ~ I_cp R1 K_vco / (2 pi N)   (C1 / (C1 + C2) aside)

and the logic counts K_vco between the vpre taps of psel 0 and 2, which are
13/36 and 21/36 of VDD, but scales the count as if they were 0.4 V apart:
the counted K_vco goes as VDD too, so VDD cancels in I_cp(rule) x K_vco.
The rule picks the code whose UNITS is nearest in ratio to

    target = RULE_UNITS x N / (K_vco counted, MHz/V)

(ties to the lower code; targets beyond the table take its end codes).
RULE_UNITS centres the model's bandwidth over 600 to 1000 MHz, the five
corners, K_vco 12 % either way and the res/cap spread on the geometric
middle of the 0.7 to 1.4 MHz row (doc/icp_rule.md).
"""
import math

# ge_cp: pump current of each icp code in units of ib_cp / 10. Steps of
# 1.08 to 1.20 (the finest that whole units give from 10); the top, 27
# units, leaves A2's 40-unit tail 48 % above the largest pump current.
UNITS = (10, 12, 13, 15, 17, 20, 23, 27)

# ge_bias's ib_cp at tt (.op at 1.8 V, 25 C, into ge_cp's input diode);
# other corners: VDD / R (7.55 uA at ss_hot to 11.97 uA at ff_cold)
IB_CP_TT = 9.52e-6

# the rule's constant: target units = RULE_UNITS x N / (K_vco counted in MHz/V)
RULE_UNITS = 226

# the logic's K_vco count: the span between the taps of psel 0 and 2 that the
# count is scaled by, and the taps as fractions of VDD (ge_bias's ladder)
KVCO_SPAN_V = 0.4
VPRE_FRACTIONS = (13 / 36, 17 / 36, 21 / 36)

# nominal pump current (uA) a code at IB_CP_TT
ICP_UA = tuple(round(u * IB_CP_TT * 1e5, 3) for u in UNITS)


def segments():
    """Units each thermometer segment adds (ge_cp's XMs1 to XMs7 multipliers)."""
    return tuple(b - a for a, b in zip(UNITS, UNITS[1:]))


def pump_amps(ib_cp):
    """Pump current (A) of each code at ge_bias's ib_cp (A)."""
    if not ib_cp > 0:
        raise ValueError(f"ib_cp {ib_cp} must be positive")
    return tuple(u * ib_cp / 10 for u in UNITS)


def vpre_taps(vdd):
    """The precharge taps (V) of psel 0, 1 and 2 at supply vdd."""
    return tuple(f * vdd for f in VPRE_FRACTIONS)


def target_units(n, kvco_hz_per_v):
    """The rule's pump current in units of ib_cp / 10 for N and the counted K_vco."""
    if not (n > 0 and kvco_hz_per_v > 0):
        raise ValueError(f"N {n} and K_vco {kvco_hz_per_v} must be positive")
    return RULE_UNITS * n / (kvco_hz_per_v / 1e6)


def code_for(n, kvco_hz_per_v):
    """The icp code of the rule: UNITS nearest in ratio to target_units, ties low."""
    target = target_units(n, kvco_hz_per_v)
    return int(min(range(len(UNITS)),
                   key=lambda i: (abs(math.log(UNITS[i] / target)), i)))


def thresholds(count_mhz_per_v=7.8125, frac_bits=24):
    """ge_icp's integer thresholds: code c + 1 or above when 16 fcw > kvco_count x T(c).

    fcw = N x 2^frac_bits, K_vco = kvco_count x count_mhz_per_v MHz/V; the
    target passes the geometric mean g of UNITS[c] and UNITS[c + 1] when
    RULE_UNITS fcw / (2^frac_bits kvco_count count_mhz_per_v) > g, that is
    16 fcw > kvco_count x 16 g count_mhz_per_v 2^frac_bits / RULE_UNITS,
    rounded to the nearest integer.
    """
    out = []
    for a, b in zip(UNITS, UNITS[1:]):
        g = math.sqrt(a * b)
        out.append(int(round(16 * g * count_mhz_per_v * (1 << frac_bits) / RULE_UNITS)))
    return tuple(out)
