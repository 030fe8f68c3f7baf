import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def merged_cards(tmp_path, text=None):
    source = tmp_path / "core.spice"
    source.write_text(text if text is not None else (CASES / "extracted_fingers.spice").read_text())
    target = tmp_path / "merged.spice"
    merge_fingers.main([str(source), str(target)])
    return [line.split() for line in target.read_text().splitlines() if line and not line.startswith("*")]


def mos(cards):
    return [words for words in cards if words[0].startswith("X") and "sg13_hv" in " ".join(words)]


def test_fingers_on_the_same_nets_become_one_device(tmp_path):
    devices = mos(merged_cards(tmp_path))
    follower = [words for words in devices if "w=10u" in words]
    assert len(follower) == 1
    assert "m=3" in follower[0]
    assert follower[0][1:5] == ["rail", "gate", "vbias", "gnd"]


def test_exchanged_drain_and_source_exchange_the_junctions(tmp_path):
    devices = mos(merged_cards(tmp_path))
    mirror = [words for words in devices if "sg13_hv_pmos" in words]
    assert len(mirror) == 1
    assert "m=2" in mirror[0]
    assert mirror[0][1:5] == ["gate", "gate", "rail", "rail"]
    assert "ad=0.68p" in mirror[0] and "as=0.9p" in mirror[0]


def test_other_sizes_and_cards_stay(tmp_path):
    cards = merged_cards(tmp_path)
    assert any("w=8u" in words and "m=1" in words for words in mos(cards))
    assert ["Xcell1_XQ1", "rail", "gate", "vbias", "gnd", "npn13g2", "nx=8"] in cards
    assert ["Cw0", "rail", "gate", "1.5e-15"] in cards
    assert cards[-1] == [".ends", "core"]


def test_existing_multiplier_is_counted(tmp_path):
    text = (CASES / "extracted_fingers.spice").read_text().replace("w=10u l=0.45u pre_layout=0\nX1", "w=10u l=0.45u pre_layout=0 m=4\nX1")
    follower = [words for words in mos(merged_cards(tmp_path, text)) if "w=10u" in words]
    assert "m=6" in follower[0]


def test_mos_without_width_fails(tmp_path):
    text = (CASES / "extracted_fingers.spice").read_text().replace("w=8u ", "")
    with pytest.raises(ValueError):
        merged_cards(tmp_path, text)


def test_missing_or_empty_input_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    with pytest.raises(SystemExit):
        merged_cards(tmp_path, ".subckt core a b\n.ends core\n")
