source = "The record holds a row that the configuration does not have."

[rows]
gain = [1.197, "ss_cold"]
slew_rate = [4.2, "tt"]
