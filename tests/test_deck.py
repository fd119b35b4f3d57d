"""Device deck against its golden copy"""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("golden", Path(__file__).parent / "cases" / "devices" / "golden.py")
golden = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(golden)


def test_rendered_deck_equals_the_golden_deck():
    fresh = golden.rendered().splitlines()
    kept = golden.GOLDEN.read_text().splitlines()
    print(f"{len(fresh)} lines rendered, {len(kept)} kept")
    for number, (new, old) in enumerate(zip(fresh, kept), start=1):
        assert new == old, f"line {number} differs:\n  golden:   {old}\n  rendered: {new}"
    assert len(fresh) == len(kept)


def test_mask_refuses_a_deck_without_its_provenance_line():
    with pytest.raises(ValueError, match="provenance"):
        golden.masked("* a title\n.end\n")
