"""Codes that calibration leaves at each corner, shared by the loop and vco benches."""

# The vco bench puts 15 GHz near vctrl 0.6 V in these bands. The ILFD codes
# centre it on 5 GHz with the tail trimmed to the peak detector's threshold.
PRESETS = {
    "tt": {"band": 8, "ilfd_bank": 4, "ilfd_tail": 6},
    "slow": {"band": 4, "ilfd_bank": 2, "ilfd_tail": 6},
    "fast": {"band": 12, "ilfd_bank": 5, "ilfd_tail": 6},
}
ILFD_COIL_L = "6n"
