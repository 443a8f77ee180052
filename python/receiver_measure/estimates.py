"""Hand estimates of what no simulation here holds, worked from the figures of a sign-off run."""

import math

from .waveform import MeasurementError

SOURCE_OHM = 50.0
SOURCE_K = 290.0

# drawn core, and abs(Av) at 960 MHz taken at the middle of its spread over the corners
UNITS = {"am": 15, "gmn": 24, "gmp": 4}
AV = 4.9

# Magic's resistance extraction puts each gate terminal at the middle of its
# finger and lumps the poly from either end to there, Rsh W/(4 L) a finger
# contacted at both ends, where the distributed gate of that finger acts as
# Rsh W/(12 L). The difference, Rsh W/(6 L) a finger, is taken off (48.2 ohm/sq,
# the kit's typical poly, four fingers a device).
POLY_OHM_SQ = 48.2
FINGERS = 4
LUMPED_EXCESS_OHM = {"n": POLY_OHM_SQ * 1.25 / (6 * 0.15), "p": POLY_OHM_SQ * 2.5 / (6 * 0.35)}

# channel noise of Am as 4kT gamma gm
GAMMA = 1.0

BLOCKER_DBM = -20.0

# (k_n - k_p)/(k_n + k_p) of the unit's square-law curvature, taken large
CURVATURE_SPLIT = 0.5


def db10(ratio):
    return 10.0 * math.log10(ratio)


def path_shares():
    """Parts of i_d carried by the gmn path per volt at rf and by the gmp bank per volt at its own gate."""
    total = UNITS["gmn"] + AV * UNITS["gmp"]
    return UNITS["gmn"] / total, UNITS["gmp"] / total


def bank_gate_ohm(extracted):
    """Each bank's gate resistance with equal n and p gm, (R_n + R_p)/4.

    extracted holds the ir_drop testbench's rg_BANK_n_ohm and rg_BANK_p_ohm (pin
    to every gate of one polarity: wires, contacts, poly heads and the channel
    poly lumped at each finger's middle), from which the lumped channel poly's
    excess over the distributed value is taken.
    """
    banks = {}
    for bank, units in UNITS.items():
        fingers = units * FINGERS
        parts = []
        for polarity in ("n", "p"):
            name = f"rg_{bank}_{polarity}_ohm"
            if name not in extracted:
                raise MeasurementError(f"the ir_drop testbench printed no {name}")
            if not extracted[name] > 0:
                raise MeasurementError(f"{name} must be positive, not {extracted[name]}")
            corrected = extracted[name] - LUMPED_EXCESS_OHM[polarity] / fingers
            if not corrected > 0:
                raise MeasurementError(f"{name} of {extracted[name]} ohm holds less than its own channel poly")
            parts.append(corrected)
        banks[bank] = sum(parts) / 4
    return banks


def gate_resistance(nf_rf_db, am_share_pct, unit_gm_ms, temp_c, gate_ohm):
    """Noise factor that the banks' gate resistance adds to the held-on RF path, in units of the source noise.

    A bank gate sees the source at half its EMF, so a gate resistance Rg in front of a
    bank that carries s of i_d per volt adds (2 s)^2 Rg/Rs of the source noise, at the
    circuit's temperature. Am's gate noise is a current at am_out like its channel
    noise, so it cancels with it and scales Am's residual share by Rg gm / gamma.
    """
    if unit_gm_ms <= 0:
        raise MeasurementError("the unit's gm must be positive")
    factor = 10.0 ** (nf_rf_db / 10.0)
    hot = (temp_c + 273.15) / SOURCE_K
    gmn_share, gmp_share = path_shares()
    gmn = hot * (2 * gmn_share) ** 2 * gate_ohm["gmn"] / SOURCE_OHM
    gmp = hot * (2 * gmp_share) ** 2 * gate_ohm["gmp"] / SOURCE_OHM
    am_gm = UNITS["am"] * unit_gm_ms * 1e-3
    am = am_share_pct / 100.0 * factor * gate_ohm["am"] * am_gm / GAMMA
    added = gmn + gmp + am
    return {
        "factor": factor,
        "hot": hot,
        "gmn": gmn,
        "gmp": gmp,
        "gate_ohm": dict(gate_ohm),
        "am_gm_ms": am_gm * 1e3,
        "am": am,
        "added": added,
        "nf_db": db10(factor + added),
        "added_db": db10((factor + added) / factor),
    }


def blocker_swing_v():
    """Peak voltage at a matched pin for the blocker's available power."""
    return math.sqrt(2.0 * SOURCE_OHM * 10.0 ** (BLOCKER_DBM / 10.0) * 1e-3)


def self_bias_drift(unit_gm_ms, unit_ma):
    """Steady-state gate shift of each bank under the blocker, and the receiver's Gm change.

    The gate follows the output through Rb, so it settles where the mean n and p
    currents agree. A square law rectifies k a^2/4 in each device, and the difference
    (k_n - k_p) a^2/4 moves the trip point by that over gm_n + gm_p. The bank's gm then
    changes by (k_n - k_p) times the shift, which is always a loss.
    """
    if unit_gm_ms <= 0 or unit_ma <= 0:
        raise MeasurementError("the unit's gm and current must be positive")
    overdrive = 4.0 * unit_ma / unit_gm_ms
    swing = {"gmn": blocker_swing_v(), "gmp": AV * blocker_swing_v()}
    shift = {bank: CURVATURE_SPLIT * value**2 / (4.0 * overdrive) for bank, value in swing.items()}
    change = {bank: -CURVATURE_SPLIT * shift[bank] / overdrive for bank in swing}
    gmn_share, _ = path_shares()
    total = gmn_share * change["gmn"] + (1.0 - gmn_share) * change["gmp"]
    return {
        "overdrive_v": overdrive,
        "swing_v": swing,
        "shift_v": shift,
        "change": change,
        "gm_change": total,
        "gm_change_db": 20.0 * math.log10(1.0 + total),
    }
