import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# bench instance -> ladder instance that it copies
REPLICAS = {
    "benches/alnis_ladder_dc.sp": {name: name for name in (
        "xrcm1", "xrcm2", "xrbl", "xrs1p", "xrs2p", "xrs1n", "xrs2n", "xrl1p", "xrl2p", "xrl1n", "xrl2n")},
    "benches/alnis_ladder_cap.sp": {"xterm1": "xrs1p", "xterm2": "xrs2p"},
    "benches/levels.sp": {"xtc1": "xrs1p", "xtc2": "xrs2p", "xrbl": "xrbl"},
}

INSTANCE = re.compile(r"^(x\w+)\s+(?:\S+\s+){3}(rsil|rppd|rhigh)\s+(.*)$", re.I)


def resistors(path):
    found = {}
    for line in path.read_text().splitlines():
        match = INSTANCE.match(line.strip())
        if match:
            name, model, rest = match.groups()
            sizes = dict(re.findall(r"(\w+)=(\S+)", rest))
            found[name.lower()] = (model.lower(), sizes.get("w"), sizes.get("l"))
    return found


def test_instance_pattern():
    line = "xrbl vtl vss vss rppd w=17u l=11.35u b=0"
    assert INSTANCE.match(line).groups()[:2] == ("xrbl", "rppd")
    assert INSTANCE.match("xq1 c b e vss npn13G2 Nx=1") is None


@pytest.mark.parametrize("bench", sorted(REPLICAS))
def test_replica_follows_ladder(bench):
    ladder = resistors(ROOT / "ip/alnis_ladder.sp")
    copies = resistors(ROOT / bench)
    for copy, original in REPLICAS[bench].items():
        assert original in ladder, f"ip/alnis_ladder.sp has no resistor {original}"
        assert copy in copies, f"{bench} has no resistor {copy}"
        assert copies[copy] == ladder[original], f"{bench} {copy} is {copies[copy]}, {original} is {ladder[original]}"
