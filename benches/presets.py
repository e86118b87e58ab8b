"""Codes that calibration leaves at each corner, shared by the loop and vco benches."""

# The vco bench puts 15 GHz near vctrl 0.6 V in these bands. The ILFD codes
# are those that the ilfd bench's trim and centring leave at each corner.
PRESETS = {
    "tt": {"band": 8, "ilfd_bank": 8, "ilfd_tail": 3},
    "slow": {"band": 4, "ilfd_bank": 6, "ilfd_tail": 4},
    "fast": {"band": 12, "ilfd_bank": 9, "ilfd_tail": 4},
}

# The crossings outside CI take the codes of the locked corner with the same process.
PRESETS["slow_cold"] = PRESETS["slow_fast_passives"] = PRESETS["slow"]
PRESETS["fast_hot_low"] = PRESETS["fast_slow_passives"] = PRESETS["fast"]

ILFD_COIL_L = "6n"
