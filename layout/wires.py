import sys
from collections import defaultdict

# top-level nets of refbuf and the leaf ports that lie on each
NETS = {
    "fb": [("refbuf_core", "inn"), ("fb_trim", "fb")],
    "vout": [("refbuf_core", "vout"), ("fb_trim", "vout")],
    "vin": [("refbuf_core", "inp")],
}


def wiring(path):
    """Extracted capacitance on each net of a flat netlist, in fF, couplings counted on both nets."""
    total = defaultdict(float)
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if line[:1] not in "Cc":
                continue
            fields = line.split()
            try:
                value = float(fields[3])
            except (IndexError, ValueError):
                raise SystemExit(f"{path}:{number}: cannot read the capacitor '{line.strip()}'")
            for net in fields[1:3]:
                total[net] += value * 1e15
    return total


def main(folder="build/extracted"):
    macro = wiring(f"{folder}/refbuf.spice")
    leaves = {cell: wiring(f"{folder}/{cell}.spice") for cell in ("refbuf_core", "fb_trim")}
    print(f"{'net':6} {'macro_ff':>9} {'leaves_ff':>9} {'top_ff':>7}")
    for net, ports in NETS.items():
        if net not in macro:
            raise SystemExit(f"net {net} is not in the macro's extraction")
        inside = 0.0
        for cell, port in ports:
            if port not in leaves[cell]:
                raise SystemExit(f"port {port} is not in {cell}'s extraction")
            inside += leaves[cell][port]
        print(f"{net:6} {macro[net]:9.2f} {inside:9.2f} {macro[net] - inside:7.2f}")


if __name__ == "__main__":
    main(*sys.argv[1:])
