source = "The record holds a first layout's figures for the comparison's test."

[rows]
gain = [1.197, "ss_cold"]
thd = [3.873, "ff_cold"]
bandwidth = [6.96, "sf"]
offset = [-1.106, "ss_cold, 3sigma of 30 samples"]
area = [9104, "the bounding box of mul4q"]
