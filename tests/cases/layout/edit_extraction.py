# ==============================================================================
# edit_extraction.py  deliberate test case, an edited clean extraction
# ==============================================================================

import re
import sys

import plant

clean_gds, clean_ext, out_ext, mode = sys.argv[1:5]
value = float(sys.argv[5]) if len(sys.argv) > 5 else 0.0
plant.banner(f"edit_extraction {mode}")
extraction, nets = plant.roles(clean_gds, clean_ext)
with open(clean_ext) as stream:
    lines = stream.read().splitlines()


def node_line(name):
    for index, line in enumerate(lines):
        if line.startswith(f'node "{name}" '):
            return index
    raise SystemExit(f"no node line of {name}")


def cap_line(first, second):
    for index, line in enumerate(lines):
        match = re.match(r'cap "([^"]+)" "([^"]+)" (\S+)$', line)
        if match and {match.group(1), match.group(2)} == {first, second}:
            return index, float(match.group(3))
    raise SystemExit(f"no coupling between {first} and {second}")


def total(name):
    return sum(plant.layout_check.node_capacitance(extraction, name, plant.KIT))


# The latch_p node's own capacitance is set so that latch_p exceeds latch_n
# by the given percentage of their mean (latch_n exceeds it where negative).
if mode == "latch":
    p, n = nets["latch"]["p"], nets["latch"]["n"]
    ratio = (1 + value / 200.0) / (1 - value / 200.0)
    index = node_line(p)
    fields = lines[index].split(" ")
    fields[3] = f"{float(fields[3]) + ratio * total(n) - total(p):.4f}"
    lines[index] = " ".join(fields)

# The clock's coupling to the pair's p node (INP, OUTP) is set so that it
# exceeds the coupling to the n node by the given percentage of their mean.
elif mode in ("clock_integration", "clock_latch", "clock_input", "clock_output"):
    pins = {"input": {"p": "INP", "n": "INN"}, "output": {"p": "OUTP", "n": "OUTN"}}
    group = mode.split("_")[1]
    pair = pins[group] if group in pins else nets[group]
    index_p, _ = cap_line(nets["clock"], pair["p"])
    _, coupling_n = cap_line(nets["clock"], pair["n"])
    ratio = (1 + value / 200.0) / (1 - value / 200.0)
    lines[index_p] = f'cap "{nets["clock"]}" "{pair["p"]}" {coupling_n * ratio:.6f}'

# One latch PMOS takes its gate from a net that nothing else has.
elif mode == "unassigned":
    for index, line in enumerate(lines):
        if (line.startswith("device ") and "pfet" in line and f'"VDD" "{nets["latch"]["n"]}" ' in line
                and f'"{nets["latch"]["p"]}"' in line):
            lines[index] = line.replace(f'"VDD" "{nets["latch"]["n"]}"', '"VDD" "stray"', 1)
            break
    else:
        raise SystemExit("no latch PMOS line")

# The first device is moved 5 um away from its gate.
elif mode == "displaced":
    for index, line in enumerate(lines):
        if line.startswith("device "):
            fields = line.split(" ")
            for position in (3, 5):
                fields[position] = str(int(fields[position]) + 1000)
            lines[index] = " ".join(fields)
            break

# The last device line ends half way.
elif mode == "truncated":
    index = max(index for index, line in enumerate(lines) if line.startswith("device "))
    lines[index] = lines[index][: len(lines[index]) // 2]

# A line that no extraction holds
elif mode == "unknown":
    lines.insert(len(lines) // 2, "resist 12 34 unknown")

else:
    raise SystemExit(f"no mode {mode}")

with open(out_ext, "w") as stream:
    stream.write("\n".join(lines) + "\n")
print(f"edit_extraction: wrote {out_ext}")
