"""Types out the unit array of jaslna_dac.spice: python3 spice/dac_units.py."""

UNIT = "sg13_hv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u"

# GROUPS, letter: drain net, units, label
GROUPS = {
    "r": ("nref", 4, "takes iref, 12.5 uA a unit"),
    "f": ("pdac", 6, "fixed, Inom 3/8"),
    "a": ("da", 2, "trim0"),
    "b": ("db", 4, "trim1"),
    "c": ("dc", 8, "trim2"),
    "d": ("dd", 16, "trim3"),
    "x": ("pfix", 4, "fixed branch, 50 uA"),
}

# PLACEMENT
# The lower two rows are the upper two turned by 180 degrees, so every group's
# centroid sits on the array's centre. A ring of dummies surrounds the array.
UPPER = ["dcdfdrdcdxd", "bcafdrdfcxb"]
ARRAY = UPPER + [row[::-1] for row in reversed(UPPER)]
RING = 1


def dummy_count():
    rows = len(ARRAY) + 2 * RING
    columns = len(ARRAY[0]) + 2 * RING
    return rows * columns - len(ARRAY) * len(ARRAY[0])


def lines():
    counts = {letter: 0 for letter in GROUPS}
    for row in ARRAY:
        for letter in row:
            counts[letter] += 1
    for letter, (_, units, _) in GROUPS.items():
        if counts[letter] != units:
            raise ValueError(f"group {letter}: {counts[letter]} units placed, {units} wanted")

    result = []
    for letter, (drain, units, label) in GROUPS.items():
        for index in range(1, units + 1):
            note = f"   ; {label}" if index == 1 else ""
            result.append(f"xmu{letter}{index} {drain} nref vss vss {UNIT}{note}")
    for index in range(1, dummy_count() + 1):
        note = "   ; ring of dummies" if index == 1 else ""
        result.append(f"xmdum{index} vss vss vss vss {UNIT}{note}")
    return result


if __name__ == "__main__":
    print("\n".join(lines()))
