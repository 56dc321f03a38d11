# akaveil column coupling check

import collections
import re
import sys

CELLS = 16
INNER = ("vm1", "v2", "v3")
CLOCKS = [f"ROW{row}" for row in range(CELLS)] + ["PRE", "STROBE", "EN_B"]
LATCH_NODES = ["xlatch_" + name for name in ("ckb", "op", "on", "p1", "p2", "tail", "q", "qb")] + ["STROBE", "PRE"]
LIMITS = {
    "inner": 0.5,
    "clock_to_vm1_v2": 0.2,
    "row_to_v3": 0.5,
    "node_total": 4.0,
    "vm1_v2_match": 0.10,
    "bias_to_latch": 0.3,
    "input_balance": 0.1,
    "read_total": 20.0,
    "latch_pair_match": 0.03,
}
LATCH_PAIRS = (("xlatch_op", "xlatch_on"), ("xlatch_p1", "xlatch_p2"))

# Nets that move at a PRE, ROW or STROBE edge, which READ and VMIDL must see alike
EDGE_NETS = (["xlatch_" + name for name in ("ckb", "tail", "p1", "p2", "op", "on", "q", "qb")]
             + ["STROBE", "PRE"] + [f"ROW{row}" for row in range(CELLS)])

# Typical MIM capacitance of the kit's cap_mim_m3_1 model
MIM_AREA = 2.0
MIM_PERIMETER = 0.19
MIM_BIAS = -0.025


def read(path):
    """Coupling in fF between every pair of nets, keyed by the sorted pair."""
    coupling = collections.defaultdict(float)
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or not re.match(r"^[cC]", words[0]):
            continue
        one, two = words[1], words[2]
        value = float(words[3].lower().replace("f", "e-15")) * 1e15
        if one != two:
            coupling[tuple(sorted((one, two)))] += value
    return coupling


def read_mim(path):
    """Typical capacitance in fF of the MIM capacitors on each net."""
    capacitance = collections.defaultdict(float)
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or not re.match(r"^[xX]", words[0]) or not words[3].endswith("cap_mim_m3_1"):
            continue
        size = dict(word.split("=", 1) for word in words[4:] if "=" in word)
        width, length = (float(size[key]) + MIM_BIAS for key in ("w", "l"))
        value = MIM_AREA * width * length + MIM_PERIMETER * 2 * (width + length)
        for net in words[1:3]:
            capacitance[net] += value
    return capacitance


def difference(one, two):
    return abs(one - two) / max(one, two)


def between(coupling, one, two):
    return coupling.get(tuple(sorted((one, two))), 0.0)


def total(coupling, net):
    return sum(value for pair, value in coupling.items() if net in pair)


def main(path):
    print(f"check_coupling: reading {path}")
    coupling = read(path)
    misses = []

    def judge(label, value, limit):
        ok = value <= limit
        if not ok:
            misses.append(f"{label} {value:.3f} fF over {limit} fF")
        return "" if ok else "  MISS"

    # Cell figures
    print(f"{'cell':>4} {'vm1-v2':>7} {'v2-v3':>7} {'vm1-v3':>7} {'clk-vm1':>8} {'clk-v2':>7} {'row-v3':>7} "
          f"{'vm1 tot':>8} {'v2 tot':>7} {'match':>6}   (fF; limits {LIMITS['inner']}, {LIMITS['clock_to_vm1_v2']}, "
          f"{LIMITS['row_to_v3']}, {LIMITS['node_total']}, {LIMITS['vm1_v2_match']:.0%})")
    worst = collections.defaultdict(float)
    for cell in range(CELLS):
        node = {name: f"xcell{cell}_{name}" for name in INNER}
        inner = {pair: between(coupling, node[pair[0]], node[pair[1]])
                 for pair in (("vm1", "v2"), ("v2", "v3"), ("vm1", "v3"))}
        clock = {name: max(between(coupling, line, node[name]) for line in CLOCKS) for name in ("vm1", "v2")}
        row_v3 = max(between(coupling, f"ROW{row}", node["v3"]) for row in range(CELLS))
        vm1_total, v2_total = total(coupling, node["vm1"]), total(coupling, node["v2"])
        match = abs(vm1_total - v2_total) / max(vm1_total, v2_total)
        flags = ""
        for pair, value in inner.items():
            flags += judge(f"cell {cell} {pair[0]}-{pair[1]}", value, LIMITS["inner"])
        for name, value in clock.items():
            flags += judge(f"cell {cell} clock to {name}", value, LIMITS["clock_to_vm1_v2"])
        flags += judge(f"cell {cell} row to v3", row_v3, LIMITS["row_to_v3"])
        flags += judge(f"cell {cell} vm1 total", vm1_total, LIMITS["node_total"])
        flags += judge(f"cell {cell} v2 total", v2_total, LIMITS["node_total"])
        if match > LIMITS["vm1_v2_match"]:
            misses.append(f"cell {cell} vm1 and v2 totals differ by {match:.1%}")
            flags += "  MISS"
        figures = list(inner.values()) + [clock["vm1"], clock["v2"], row_v3, vm1_total, v2_total]
        for index, value in enumerate(figures):
            worst[index] = max(worst[index], value)
        worst["match"] = max(worst["match"], match)
        print(f"{cell:>4} " + " ".join(f"{value:>7.3f}" for value in figures[:3]) +
              f" {figures[3]:>8.3f} {figures[4]:>7.3f} {figures[5]:>7.3f} {figures[6]:>8.3f} {figures[7]:>7.3f} {match:>6.1%}{flags}")
    print("worst " + " ".join(f"{worst[index]:>7.3f}" for index in range(3)) +
          f" {worst[3]:>8.3f} {worst[4]:>7.3f} {worst[5]:>7.3f} {worst[6]:>8.3f} {worst[7]:>7.3f} {worst['match']:>6.1%}")

    # Latch figures
    print(f"latch: coupling of VMID to clocked nodes (limit {LIMITS['bias_to_latch']} fF)")
    for node in LATCH_NODES:
        value = between(coupling, "VMID", node)
        flag = judge(f"VMID to {node}", value, LIMITS["bias_to_latch"])
        print(f"  VMID {node:<14} {value:7.3f}{flag}")
    read_total = total(coupling, "read")
    flag = judge("read total", read_total, LIMITS["read_total"])
    print(f"  read total          {read_total:7.3f}   (limit {LIMITS['read_total']} fF){flag}")

    # Latch inputs against every edge
    print(f"latch: coupling of READ and VMIDL to every net that moves at an edge "
          f"(fF; limit {LIMITS['input_balance']} fF apart)")
    worst_balance = 0.0
    for node in EDGE_NETS:
        read_value = between(coupling, "read", node)
        vmidl_value = between(coupling, "xlatch_vmidl", node)
        balance = read_value - vmidl_value
        worst_balance = max(worst_balance, abs(balance))
        flag = ""
        if abs(balance) > LIMITS["input_balance"]:
            misses.append(f"READ and VMIDL coupling to {node} differ by {balance:+.3f} fF")
            flag = "  MISS"
        print(f"  {node:<14} read {read_value:7.3f}  vmidl {vmidl_value:7.3f}  {balance:+7.3f}{flag}")
    print(f"  worst difference    {worst_balance:7.3f}")

    # Latch pair totals
    print(f"latch: totals of the regenerative pairs (fF; limit {LIMITS['latch_pair_match']:.0%} apart)")
    for one, two in LATCH_PAIRS:
        one_total, two_total = total(coupling, one), total(coupling, two)
        match = difference(one_total, two_total)
        flag = ""
        if match > LIMITS["latch_pair_match"]:
            misses.append(f"{one} and {two} totals differ by {match:.1%}")
            flag = "  MISS"
        print(f"  {one:<14} {one_total:7.3f}  {two:<14} {two_total:7.3f}  {match:6.1%}{flag}")

    # Input nets, shown only
    mim = read_mim(path)
    vmidl_wiring = total(coupling, "xlatch_vmidl")
    vmidl_total = vmidl_wiring + mim["xlatch_vmidl"]
    print("latch: capacitance on the input gates (fF, not judged)")
    print(f"  read           {read_total:7.3f}  wiring")
    print(f"  xlatch_vmidl   {vmidl_total:7.3f}  wiring {vmidl_wiring:.3f} and MIM {mim['xlatch_vmidl']:.3f}"
          f"  ({vmidl_total - read_total:+.3f} against read)")

    for miss in misses:
        print(f"check_coupling: {miss}")
    if misses:
        print(f"check_coupling: FAIL, {len(misses)} figures over their limits")
        sys.exit(1)
    print("check_coupling: PASS, every figure within its limit")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/akaveil_column.spice")
