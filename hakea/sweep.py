"""The macro benches that sweep the 64 codes, each started from operating points learned at a few codes.

From scratch every code's operating point needs gmin stepping, about four times the work of Newton's
iterations from a good start. So the deck first runs at code 0 and at the six codes with one bit set, and
each node gets a nodeset of its code-0 voltage plus, for each bit that is set, the change that bit alone
made. The latches, drains and tails that follow a bit then start in their new state, and the rest close to
where they settle. The nodesets steer Newton's first steps and fix no voltage.

signoff runs `python3 -m hakea.sweep BENCH` once for each corner and sample with the cells' netlists in
$SIGNOFF_NETLIST (the drawn ones extracted). The learning run and the sweep run the same header, so a
mismatch sample learns from its own devices. The bench's post then reads the sweep's files.
"""

import re
import sys

from hakea import bench, posts
from hakea.command import deck_text, prepare, simulate
from hakea.corners import ROOT

LEARNED = (0, 1, 2, 4, 8, 16, 32)
NODE = re.compile(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$")
BENCHES = ("phase", "noise", "loop")


def learn_control():
    """The deck's control part replaced by an operating point at each learned code, written with wrnodev."""
    codes = " ".join(str(code) for code in LEARNED)
    return f"""
.control
foreach code {codes}
  alterparam code = $code
  reset
  op
  wrnodev learned_{{$code}}.ic
end
.endc
.end
"""


def read_nodes(path):
    """Node voltages of one wrnodev file, by node name."""
    if not path.is_file():
        raise bench.BenchError(f"{path.name} was not written")
    nodes = {}
    for line in path.read_text().splitlines():
        if line.startswith("*") or not line.strip():
            continue
        match = NODE.match(line)
        if not match:
            raise bench.BenchError(f"{path.name}: unread line {line!r}")
        nodes[match.group(1)] = float(match.group(2))
    if not nodes:
        raise bench.BenchError(f"{path.name} holds no node")
    return nodes


def nodesets(run):
    """The .nodeset lines for any code, from the learned operating points in RUN."""
    base = read_nodes(run / "learned_0.ic")
    changes = []
    for bit in range(6):
        learned = read_nodes(run / f"learned_{1 << bit}.ic")
        if learned.keys() != base.keys():
            raise bench.BenchError(f"learned_{1 << bit}.ic: other nodes than at code 0")
        changes.append({name: learned[name] - base[name] for name in base})
    lines = [".param " + " ".join(f"sweep_bit{bit}={{floor(code/{1 << bit})-2*floor(code/{2 << bit})}}"
                                  for bit in range(6))]
    for name, volts in base.items():
        terms = "".join(f"+sweep_bit{bit}*({change[name]:.6g})" for bit, change in enumerate(changes)
                        if abs(change[name]) > 1e-4)
        lines.append(f".nodeset v({name})={{{volts:.6g}{terms}}}")
    return "\n".join(lines) + "\n"


def with_nodesets(text):
    """A deck's text with the learned nodesets included ahead of its control part."""
    if ".control" not in text:
        raise bench.BenchError("the deck has no control part")
    return text.replace(".control", ".include nodesets.inc\n.control", 1)


def learn(run, source):
    """Runs the learning deck for the deck SOURCE and writes nodesets.inc into RUN."""
    simulate(run, "learn", deck_text(source, learn_control()))
    (run / "nodesets.inc").write_text(nodesets(run))


def main(name):
    try:
        run = bench.folder()
        prepare(run)
        source = ROOT / "benches" / f"{name}.sp"
        learn(run, source)
        simulate(run, name, with_nodesets(deck_text(source)))
        posts.BENCHES[name](run)
    except Exception as error:  # every failure must stop the bench, whatever raised it
        print(f"{name}: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m hakea.sweep {{{','.join(BENCHES)}}}")
    main(sys.argv[1])
