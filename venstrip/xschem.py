# ============================================================================
# xschem.py    head lines of the schematics that the generators write
# ============================================================================

HEAD = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
