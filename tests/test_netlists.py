from pathlib import Path

from refbuf import model_bench

ROOT = Path(__file__).parent.parent


def subckt(path, name):
    """Ports and element lines of one .subckt, comments and blank lines left out."""
    body, inside = None, False
    for line in path.read_text(encoding="utf-8").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if [word.lower() for word in words[:2]] == [".subckt", name]:
            body, inside = (words[2:], []), True
        elif inside and words[0].lower() == ".ends":
            return body
        elif inside:
            body[1].append(words)
    raise AssertionError(f"{path}: no whole .subckt {name}")


def wire_loads(lines):
    """Net and value of each cparasitic among element lines."""
    return {words[1]: words[4] for words in lines if words[3] == "cparasitic"}


def test_benches_run_the_handover_netlist_with_only_wires_added():
    ports, elements = subckt(ROOT / "ip" / "refbuf.spice", "refbuf")
    wired_ports, wired = subckt(ROOT / "tb" / "refbuf_wired.spice", "refbuf")
    assert wired_ports == ports
    assert [words for words in wired if "cparasitic" not in words] == elements
    assert set(wire_loads(wired)) == {"fb", "vout", "vin"}
    assert all(words[2] == "avss" for words in wired if "cparasitic" in words)


def test_loop_and_margin_decks_carry_the_same_wires():
    loads = wire_loads(subckt(ROOT / "tb" / "refbuf_wired.spice", "refbuf")[1])
    for deck, fb in (("loop.sp", "x"), ("margin.sp", "fb")):
        lines = [line.split() for line in (ROOT / "tb" / deck).read_text().splitlines()]
        found = wire_loads([words for words in lines if len(words) > 4 and words[0].startswith("XCW")])
        assert found == {fb: loads["fb"], "vout": loads["vout"], "vin": loads["vin"]}, deck


def test_model_bench_decks_carry_the_same_wires():
    loads = wire_loads(subckt(ROOT / "tb" / "refbuf_wired.spice", "refbuf")[1])
    for text, nets in ((model_bench.OPEN_LOOP, ("fb", "vout", "vin")), (model_bench.STRING, ("fb",))):
        lines = [line.split() for line in text.splitlines()]
        found = wire_loads([words for words in lines if len(words) > 4 and words[0].startswith("XCW")])
        assert found == {net: loads[net] for net in nets}
