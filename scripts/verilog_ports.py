#!/usr/bin/env python3
"""Port lists of a module in RTL or in a gate netlist, and a copy of a netlist with its ports in
the RTL's order.

d_cosim maps its ports onto the module's by order, while OpenROAD writes a netlist's ports
sorted by name, so the routed netlist is copied with its header in the order of the RTL.
"""
import argparse
import re
import sys

DIRECTIONS = ("input", "output", "inout")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
RANGE = re.compile(r"\[\s*(-?\d+)\s*:\s*(-?\d+)\s*\]")


class PortError(Exception):
    pass


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def balanced(text, start):
    """Index just past the parenthesis that closes the one at start."""
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "(":
            depth += 1
        elif text[index] == ")":
            depth -= 1
            if depth == 0:
                return index + 1
    raise PortError("unbalanced parentheses in the module header")


def header(text, module):
    """The module's port list, the text between its parentheses, and where the list starts."""
    text = strip_comments(text)
    match = re.search(rf"\bmodule\s+{re.escape(module)}\b\s*", text)
    if not match:
        raise PortError(f"no module {module}")
    position = match.end()
    if text.startswith("#", position):
        opening = text.index("(", position)
        position = balanced(text, opening)
        position += len(text[position:]) - len(text[position:].lstrip())
    if not text.startswith("(", position):
        raise PortError(f"module {module} has no port list")
    end = balanced(text, position)
    return text, text[position + 1:end - 1], end


def width(declaration):
    match = RANGE.search(declaration)
    if match:
        return abs(int(match[1]) - int(match[2])) + 1
    if "[" in declaration:
        raise PortError(f"no numeric range in {' '.join(declaration.split())!r}")
    return 1


def rtl_ports(text, module):
    """(name, direction, width) of each port of an ANSI-style module header, in order."""
    _, ports, _ = header(text, module)
    result = []
    direction, size = None, 1
    for entry in ports.split(","):
        words = entry.split()
        if not words:
            raise PortError(f"empty entry in the port list of {module}")
        if words[0] in DIRECTIONS:
            direction, size = words[0], width(entry)
        elif direction is None:
            raise PortError(f"module {module} has no ANSI port declarations")
        names = IDENTIFIER.findall(RANGE.sub(" ", entry))
        result.append((names[-1], direction, size))
    return result


def netlist_ports(text, module):
    """(name, direction, width) of each port of a non-ANSI module, as its header lists them."""
    text, ports, end = header(text, module)
    body_end = text.find("endmodule", end)
    body = text[end:body_end if body_end >= 0 else len(text)]
    declared = {}
    for statement in body.split(";"):
        words = statement.split()
        if words and words[0] in DIRECTIONS:
            for name in IDENTIFIER.findall(RANGE.sub(" ", statement))[1:]:
                declared[name] = (words[0], width(statement))
    result = []
    for name in (entry.strip() for entry in ports.split(",")):
        if name not in declared:
            raise PortError(f"port {name} of {module} has no direction in the netlist")
        result.append((name,) + declared[name])
    return result


def reordered(netlist, module, order):
    """The netlist with its module header listing the ports in the given order."""
    current = [name for name, _, _ in netlist_ports(netlist, module)]
    if sorted(current) != sorted(order):
        raise PortError(f"netlist ports {', '.join(current)} differ from {', '.join(order)}")
    match = re.search(rf"\bmodule\s+{re.escape(module)}\s*\((.*?)\);", netlist, flags=re.S)
    if not match:
        raise PortError(f"no plain header of module {module} in the netlist")
    return netlist[:match.start(1)] + ", ".join(order) + netlist[match.end(1):]


def main(argv=None):
    parser = argparse.ArgumentParser(description="copy a netlist with its ports in the RTL's order")
    parser.add_argument("rtl")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--module", required=True)
    parser.add_argument("--timescale", default="1ns/1ps")
    args = parser.parse_args(argv)
    try:
        with open(args.rtl) as handle:
            order = [name for name, _, _ in rtl_ports(handle.read(), args.module)]
        with open(args.netlist) as handle:
            text = reordered(handle.read(), args.module, order)
    except (OSError, PortError) as error:
        print(f"verilog_ports: {error}", file=sys.stderr)
        return 1

    # d_cosim needs a timescale on the module itself
    with open(args.output, "w") as handle:
        handle.write(f"`timescale {args.timescale}\n{text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
