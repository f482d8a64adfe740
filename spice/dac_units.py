"""Types out the DAC unit devices of jaslna_bias.spice: python3 spice/dac_units.py."""

UNIT = "sg13_hv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u"
GROUPS = [
    ("f", "pdac", 16, "16 units always on"),
    ("a", "da", 2, "trim0"),
    ("b", "db", 4, "trim1"),
    ("c", "dc", 8, "trim2"),
    ("d", "dd", 16, "trim3"),
]

for tag, drain, count, label in GROUPS:
    for index in range(1, count + 1):
        note = f"   ; {label}" if index == 1 else ""
        print(f"xmu{tag}{index} {drain} nref vss vss {UNIT}{note}")
