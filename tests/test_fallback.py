import pytest

from cumulatecells.study import fallback


def test_variant_replaces_the_output_stage():
    text = fallback.NETLIST.read_text()
    out = fallback.variant(text, fallback.VARIANTS["c2"])
    names = [line.split()[0] for line in out.splitlines() if line.startswith("X")]
    assert not set(names) & fallback.OUTPUT_STAGE
    assert names[-8:] == ["XMBN1", "XMBN2", "XMBNT", "XMBP1", "XMBP2", "XMBPT", "XMBPE", "XMBCL"]
    assert len(names) == 31 - 6 + 8
    lines = {line.split()[0]: line.split() for line in out.splitlines() if line.startswith("X")}
    # Z is driven from the branch whose gates are on Y, so Z rises with X as it did
    assert lines["XMBN2"][1:4] == ["Z", "Y", "SN"] and lines["XMBP2"][1:4] == ["Z", "Y", "SP"]
    assert "W=1.68" in " ".join(lines["XMBP1"]) and "mult=1 m=1" in " ".join(lines["XMBNT"])
    assert out.rstrip().endswith(".ends")


def test_a_netlist_without_the_output_stage_is_refused():
    text = "\n".join(line for line in fallback.NETLIST.read_text().splitlines() if not line.startswith("XMTO"))
    with pytest.raises(ValueError, match="XMTO"):
        fallback.variant(text, fallback.VARIANTS["c1"])
