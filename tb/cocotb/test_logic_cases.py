"""Case names and labels of the logic bench"""

LABELS = {
    "cold_start_800": "cold start 800 MHz",
    "cold_start_933": "cold start 933.33 MHz",
    "cold_start_1067": "cold start 1,066.67 MHz",
    "cold_start_825": "cold start 825 MHz",
    "cold_start_850": "cold start 850 MHz",
    "calibration_fails": "sgn stuck high",
    "illegal_writes": "refused writes",
    "loss_of_lock": "loss of lock",
    "preset_relock": "preset relock",
    "convergence": "x convergence",
    "cancellation": "cancellation",
    "short_converter_flag": "converter too short",
    "slipping_lock": "lock while slipping",
    "steady_lock": "lock held",
    "cold_start_near_800": "cold start 8 + 1/128",
    "cold_start_near_1000": "cold start 10 + 1/2048",
    "calibration_window": "calibration window after lock",
    "shadowed_channel": "shadowed channel",
    "preset_strobe": "preset strobe",
    "calibration_fail_clears": "cal_fail cleared by CAL",
    "state_durations": "state durations",
    "aligner_rail": "aligner off its rail",
}

CASES = list(LABELS)
