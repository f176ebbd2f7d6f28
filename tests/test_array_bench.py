"""array_search: the stored words, the storage-node names and the deck's timed edge."""
import re
from pathlib import Path

from benches import gen_array_bench as bench

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def test_storage_nodes_take_the_flat_extracted_names():
    assert bench.storage_node(15, 3, "q") == "xarray.xrow15_xbit3_q"
    assert bench.storage_node(bench.WORDS, 15, "qb") == "xarray.xreplica_xbit15_qb"


def test_far_row_matches_the_first_key_and_its_neighbour_the_miss():
    words = bench.stored_words()
    assert len(words) == bench.WORDS + 1
    assert words[bench.FAR_ROW] == bench.MATCH_KEY
    assert words[bench.FAR_ROW - 1] == bench.MISS_KEY
    assert bin(bench.MATCH_KEY ^ bench.MISS_KEY).count("1") == 1
    assert len(set(words[:bench.WORDS])) == bench.WORDS


def test_deck_times_the_miss_on_the_far_row_and_bit():
    deck = (BENCHES / "array_search.sp").read_text()
    line = "sl" if (bench.MISS_KEY >> bench.FAR_BIT) & 1 else "slb"
    found = re.search(r"^meas tran sbm_delay trig v\((\w+)\) .* targ v\((\w+)\) ", deck, re.MULTILINE)
    assert found and found.groups() == (f"{line}{bench.FAR_BIT}", f"match{bench.FAR_ROW}")


def test_every_cell_has_both_nodes_set():
    text = (BENCHES / "array_search_words.inc").read_text()
    assert len(re.findall(r"^\.ic v\(\S+_q\)=\S+ v\(\S+_qb\)=\S+$", text, re.MULTILINE)) == 17 * bench.BITS
