"""Codes that calibration leaves at each corner, shared by the loop and vco benches."""

# The loop bench's fit starts from these bands and moves on when 15 GHz falls
# outside the lock window. They are the bands that its fit settled on with the
# drawn ILFD as the VCO's load. The ILFD codes are those that the ilfd bench's trim
# and centring leave at each corner.
PRESETS = {
    "tt": {"band": 5, "ilfd_bank": 8, "ilfd_tail": 0},
    "slow": {"band": 3, "ilfd_bank": 5, "ilfd_tail": 2},
    "fast": {"band": 9, "ilfd_bank": 9, "ilfd_tail": 0},
}

# The crossings outside CI take the codes of the locked corner with the same process.
PRESETS["slow_cold"] = PRESETS["slow_fast_passives"] = PRESETS["slow"]
PRESETS["fast_hot_low"] = PRESETS["fast_slow_passives"] = PRESETS["fast"]

ILFD_COIL_L = "6n"

# Zero-peak swing at the ILFD's M1 gates with the VCO as its source, the smallest
# that the vco bench reads in the output range (gate_amp_min_v). It follows the VCO.
VCO_GATE_AMPLITUDE = {"tt": 0.240, "slow": 0.203, "fast": 0.299}
