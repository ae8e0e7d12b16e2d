"""Supply power at code 63 over whole periods, split by block, and the supply current with en low."""

import math
import sys
from dataclasses import dataclass

from prodtest import spice

TOP = spice.ROOT / "ip/kusnap.spice"
TOP_CELL = "kusnap"
SUPPLY = "vdd"
BLOCKS = {"kusnap_iref": "reference", "kusnap_dac": "dac", "kusnap_ramp": "ramp",
          "kusnap_schmitt": "trigger", "kusnap_buf": "buffer"}
TOLERANCE = 0.01


class SplitError(ValueError):
    """The top cell can't be split into its blocks, or the blocks don't add up to the whole."""


@dataclass(frozen=True)
class Split:
    """The top cell with every block on its own supply port."""

    name: str
    ports: tuple
    supplies: dict
    text: str


def logical_lines(text):
    """Card lines without comments, continuations joined, each with the number of its first line."""
    cards = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(" $")[0].split("\t$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise SplitError(f"line {number}: continuation with no card before it")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:].strip())
            continue
        cards.append((number, line))
    return cards


def cell_cards(text, cell):
    """The ports and body cards of one subcircuit."""
    ports, body, inside = None, [], False
    for number, line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if inside:
                raise SplitError(f"line {number}: .subckt inside {cell}")
            if len(tokens) > 1 and tokens[1].lower() == cell:
                if ports is not None:
                    raise SplitError(f"line {number}: {cell} defined twice")
                ports = tuple(token for token in tokens[2:] if "=" not in token)
                inside = True
        elif keyword == ".ends":
            inside = False
        elif inside:
            body.append((number, line))
    if ports is None:
        raise SplitError(f"no subcircuit {cell}")
    if inside:
        raise SplitError(f"{cell} has no .ends")
    return ports, body


def split_top(text, cell=TOP_CELL, blocks=BLOCKS, supply=SUPPLY):
    """A copy of the top cell in which every block instance takes its own supply port, named SUPPLY_BLOCK."""
    ports, body = cell_cards(text, cell)
    if supply not in (port.lower() for port in ports):
        raise SplitError(f"{cell} has no port {supply}")

    found, cards = {}, []
    for number, line in body:
        tokens = line.split()
        head = tokens[0]
        if head.startswith("."):
            cards.append(line)
            continue
        if not head[0].isalpha() or len(tokens) < 3:
            raise SplitError(f"line {number}: can't read '{line}'")
        nodes = [token.lower() for token in tokens[1:] if "=" not in token]
        if head[0].lower() != "x":
            if supply in nodes:
                raise SplitError(f"line {number}: {head} is on {supply} but is not a block")
            cards.append(line)
            continue

        subcircuit, nodes = nodes[-1], nodes[:-1]
        block = blocks.get(subcircuit)
        if block is None:
            if supply in nodes:
                raise SplitError(f"line {number}: {head} ({subcircuit}) is on {supply} but is not a block")
            cards.append(line)
            continue
        if block in found:
            raise SplitError(f"line {number}: a second {subcircuit} instance ({head}, after {found[block]})")
        if supply not in nodes:
            raise SplitError(f"line {number}: {head} is not on {supply}")
        found[block] = head
        own = f"{supply}_{block}"
        cards.append(" ".join(own if token.lower() == supply else token for token in tokens))

    missing = [subcircuit for subcircuit, block in blocks.items() if block not in found]
    if missing:
        raise SplitError(f"{cell} has no instance of " + ", ".join(missing))

    supplies = {block: f"{supply}_{block}" for block in blocks.values()}
    new_ports = []
    for port in ports:
        new_ports += list(supplies.values()) if port.lower() == supply else [port]
    name = f"{cell}_split"
    lines = [f".subckt {name} " + " ".join(new_ports), *cards, f".ends {name}"]
    return Split(name, tuple(new_ports), supplies, "\n".join(lines) + "\n")


def check_sum(parts, total, tolerance=TOLERANCE):
    """Relative error of the parts' sum against the undivided total; raises beyond the tolerance."""
    if not parts:
        raise SplitError("no block currents")
    for name, value in parts.items():
        if not math.isfinite(value):
            raise SplitError(f"{name} is {value}")
    if not math.isfinite(total) or total == 0:
        raise SplitError(f"the undivided total is {total}")
    error = sum(parts.values()) / total - 1.0
    if abs(error) > tolerance:
        raise SplitError(f"the blocks add up to {sum(parts.values()):.6g}, {100 * error:+.2f} % from the "
                         f"undivided total {total:.6g}")
    return error


def body(split):
    """The deck: the timer at code 63, its split copy beside it, and a disabled copy."""
    blocks = {net: block for block, net in split.supplies.items()}
    nodes = " ".join(f"supply_{blocks[port]}" if port in blocks else "0" if port == "vss" else f"{port}_split"
                     for port in split.ports)
    sources = "\n".join(f"v{block} supply_{block} 0 {{vdd}}" for block in split.supplies)
    currents = "\n".join(f"meas tran q_{block} avg i(v{block}) from=$&start_split to=$&stop_split"
                         for block in split.supplies)
    names = " ".join(f"q_{block}" for block in split.supplies)
    return f"""
{split.text}
vdd vdd 0 {{vdd}}
ven ensrc 0 pwl(0 0 2u 0 2.1u {{vdd}})
vhigh highsrc 0 pwl(0 0 100n {{vdd}})

ren ensrc en 10k
rhigh0 highsrc trim0 10k
rhigh1 highsrc trim1 10k
rhigh2 highsrc trim2 10k
rhigh3 highsrc trim3 10k
rhigh4 highsrc trim4 10k
rhigh5 highsrc trim5 10k
xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 clk kusnap

* split copy, every block on its own supply
{sources}
ren_split ensrc en_split 10k
rhigh0_split highsrc trim0_split 10k
rhigh1_split highsrc trim1_split 10k
rhigh2_split highsrc trim2_split 10k
rhigh3_split highsrc trim3_split 10k
rhigh4_split highsrc trim4_split 10k
rhigh5_split highsrc trim5_split 10k
xsplit {nodes} {split.name}

* disabled copy
voff vdd_off 0 {{vdd}}
roff 0 en_off 10k
xoff vdd_off 0 en_off trim0 trim1 trim2 trim3 trim4 trim5 clk_off kusnap

* the counter's flops have their own supply, so only the timer's current is counted
vload vload 0 {{vdd}}
xff clk 0 0 0 vload vload q sky130_fd_sc_hd__dfxtp_1
cl clk 0 20f
xff_split clk_split 0 0 0 vload vload q_split sky130_fd_sc_hd__dfxtp_1
cl_split clk_split 0 20f
xff_off clk_off 0 0 0 vload vload q_off sky130_fd_sc_hd__dfxtp_1
cl_off clk_off 0 20f

* 50 ns steps at reltol 1e-4, because coarser steps move the trigger's slow trip by up to 3 %
.options reltol=1e-4

.control
save v(vdd) v(clk) v(clk_split) i(vdd) i(voff) v(xdut.vc) {" ".join(f"i(v{block})" for block in split.supplies)}
* the first period at ss and 0 c ends near 220 us, so the window starts at 250 us
tran 50n 450u 0 50n
let half = 0.5 * v(vdd)[0]

* three whole periods after the bias lines have settled
meas tran start when v(clk)=$&half rise=1 td=250u
meas tran stop when v(clk)=$&half rise=4 td=250u
meas tran supply avg i(vdd) from=$&start to=$&stop
meas tran start_split when v(clk_split)=$&half rise=1 td=250u
meas tran stop_split when v(clk_split)=$&half rise=4 td=250u
{currents}
let supply_volts = v(vdd)[0]
print supply supply_volts {names}

* ramp extremes and clock edges in the same periods
let low_level = 0.2 * half
let high_level = 1.8 * half
meas tran vc_top max v(xdut.vc) from=$&start to=$&stop
meas tran vc_bottom min v(xdut.vc) from=$&start to=$&stop
meas tran clk_rise trig v(clk) val=$&low_level rise=2 td=250u targ v(clk) val=$&high_level rise=2 td=250u
meas tran clk_fall trig v(clk) val=$&high_level fall=2 td=250u targ v(clk) val=$&low_level fall=2 td=250u
print vc_top vc_bottom clk_rise clk_fall

* a failed operating point would silently become a transient one and could leave the trigger and
* buffer between states, so the idle current comes from the transient
meas tran idle avg i(voff) from=300u to=450u
print idle
.endc
"""


def required(split):
    return ["supply", "supply_volts", "vc_top", "vc_bottom", "clk_rise", "clk_fall", "idle",
            *(f"q_{block}" for block in split.supplies)]


def figures(split, values):
    """The bench's figures from ngspice's measures, after the blocks are checked against the total."""
    total = -values["supply"]
    parts = {block: -values[f"q_{block}"] for block in split.supplies}
    error = check_sum(parts, total)
    lines = [f"p_nw = {1e9 * total * values['supply_volts']:.3f}",
             f"i_total_na = {1e9 * total:.3f}"]
    lines += [f"i_{block}_na = {1e9 * current:.3f}" for block, current in parts.items()]
    lines += [f"block_sum_err_pct = {100 * error:.4f}",
              f"vc_top_mv = {1e3 * values['vc_top']:.2f}",
              f"vc_bottom_mv = {1e3 * values['vc_bottom']:.2f}",
              f"clk_rise_ns = {1e9 * values['clk_rise']:.2f}",
              f"clk_fall_ns = {1e9 * values['clk_fall']:.2f}",
              f"i_disabled_na = {-1e9 * values['idle']:.3f}"]
    return lines


def main():
    try:
        setup = spice.Setup.from_environment()
        split = split_top(TOP.read_text())
        values = spice.run(setup, "power", body(split), required=required(split))
        print("\n".join(figures(split, values)))
    except (SplitError, spice.SimulationError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
