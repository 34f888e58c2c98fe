"""Abutment array rows"""

# Rows of mcml_array from the bottom; odd rows are mirrored about x, so that neighbours share VDD or VSS
ARRAY = [["cml_tap", "mcml_latch", "mcml_latch_split", "cml_tap"],
         ["cml_tap", "mcml_latch_fbclk", "mcml_latch", "cml_tap"],
         ["cml_tap", "mcml_msff", "cml_tap"],
         ["cml_tap", "mcml_latch_split", "mcml_latch_fbclk", "cml_tap"],
         ["cml_tap", "cml_bias", "cml_tap"]]
