from pathlib import Path

ROOT = Path(__file__).parent.parent
WIRED = ROOT / "tb" / "refbuf_wired.spice"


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


def test_benches_run_the_handover_netlist_with_only_wires_added():
    ports, elements = subckt(ROOT / "ip" / "refbuf.spice", "refbuf")
    wired_ports, wired = subckt(WIRED, "refbuf")
    assert wired_ports == ports
    wires = [words for words in wired if words[-1] == "refbuf_wires"]
    assert [words for words in wired if words not in wires] == elements
    assert [words[1:-1] for words in wires] == [["fb", "vout", "vin", "avss"]]


def test_wires_are_loads_to_avss_alone():
    ports, elements = subckt(WIRED, "refbuf_wires")
    assert ports == ["fb", "vout", "vin", "avss"]
    assert sorted(words[1] for words in elements) == ["fb", "vin", "vout"]
    assert all(words[2:4] == ["avss", "cparasitic"] for words in elements)
