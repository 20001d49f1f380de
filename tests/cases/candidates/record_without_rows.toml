source = "The record holds no rows table."

gain = [1.197, "ss_cold"]
