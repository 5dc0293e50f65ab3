# ------------------------------------------------------------------
# route.py   exact channel routing of a column placement
# ------------------------------------------------------------------
# The cell is modelled as a grid: Metal1 on eight levels, GatPoly on
# the gate lines and on horizontal runs, poly contacts, and vertical
# Metal2 jumpers with a Via1 pad at each end. conflicts() holds the
# spacing rules as pairs of grid nodes that two nets may not hold
# together. A column window is routed exactly as a SAT problem, which
# yices-sat solves.

import argparse
import itertools
import json
import os
import random
import shutil
import subprocess
import sys
from collections import defaultdict

# ------------------------------------------------------------------
# Vertical plan (um)
# ------------------------------------------------------------------
METAL_LEVELS = (0.63, 0.97, 1.31, 1.675, 2.04, 2.38, 2.72, 3.08)
POLY_LEVELS  = (1.255, 1.565, 1.875, 2.185, 2.495)
LEVELS       = tuple(sorted(METAL_LEVELS + POLY_LEVELS))
N_BOTTOM     = 0.48     # n gate Activ, bottom
P_TOP        = 3.23     # p gate Activ, top
FREE_GATE    = (0.80, 2.90)
SUPPLIES     = ("VDD", "VSS")

# ------------------------------------------------------------------
# Rules as grid distances (um)
# ------------------------------------------------------------------
PAD_REACH    = 0.365    # Via1 pad or pin landing to a Metal1 lane (M1.b)
PAD_SPACE    = 0.39     # Via1 pad or pin landing to another (M1.b)
JUMPER_REACH = 0.40     # two Metal2 jumpers in one column (M2.b)
PC_REACH     = 0.395    # poly contact pad to other poly (Gat.b)
POLY_REACH   = 0.31     # poly to poly (Gat.a plus Gat.b)
POLY_DIFF    = 0.07     # poly to Activ (Gat.d)
PC_DIFF      = 0.22     # poly contact centre to Activ
POLY_REACH_X = 0.135    # gate half width and Gat.d, across
PAD_REACH_X  = 0.22     # poly pad half width and Gat.d, or cut and Cnt.e, across
GATE_HALF    = 0.065
EPSILON      = 1e-9

# ------------------------------------------------------------------
# Columns (um)
# ------------------------------------------------------------------
FIRST_X      = 0.26
COLUMN_STEP  = 0.255    # contact to gate (Cnt.f, Cnt.a, Gat.a)
NARROW_STEP  = 0.285    # beside a gate under 0.2 um wide (Gat.d)
NARROW_GATE  = 0.20
SITE         = 0.48
TRACK_PITCH  = 0.42     # Metal2, make_tracks.tcl
TRACK_REACH  = 0.41     # jumper centre to a track it closes
LANDING_SLIP = 0.045    # pin landing centre to the track through it


class RouteError(Exception):
    pass


# ------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------
def read_placement(path):
    """Columns from left to right: c N P, g N P WN WP, or x."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RouteError(f"{path}: {error.strerror}")
    columns = []
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        kind = words[0]
        if kind == "x" and len(words) == 1:
            columns.append({"kind": "x", "n": None, "p": None, "wn": 0.0, "wp": 0.0})
            continue
        if kind == "c" and len(words) == 3:
            n, p = (None if word == "-" else word for word in words[1:3])
            columns.append({"kind": "c", "n": n, "p": p,
                            "wn": 0.30 if n else 0.0, "wp": 0.30 if p else 0.0})
            continue
        if kind == "g" and len(words) == 4 and words[2] == "-":
            words.append("-")
        if kind == "g" and len(words) == 5:
            n, p = (None if word == "-" else word for word in words[1:3])
            widths = []
            for net, word in ((n, words[3]), (p, words[4])):
                if net is None and word == "-":
                    widths.append(0.0)
                    continue
                try:
                    width = float(word)
                except ValueError:
                    raise RouteError(f"{where}: width '{word}' is not a number")
                if net is None or not 0.15 <= width <= 1.2:
                    raise RouteError(f"{where}: width {word} does not fit a gate")
                widths.append(width)
            if n is None and p is None:
                raise RouteError(f"{where}: gate column without a gate")
            columns.append({"kind": "g", "n": n, "p": p, "wn": widths[0], "wp": widths[1]})
            continue
        raise RouteError(f"{where}: cannot read '{line.strip()}'")
    if not columns:
        raise RouteError(f"{path}: no columns")
    for index, column in enumerate(columns):
        if column["kind"] != "g":
            continue
        for row in "np":
            if not column[row]:
                continue
            left = [k for k in range(index) if columns[k]["kind"] == "c" and columns[k][row]]
            right = [k for k in range(index + 1, len(columns))
                     if columns[k]["kind"] == "c" and columns[k][row]]
            if not left or not right:
                raise RouteError(f"{path}: {row} gate in column {index} lacks a contact on a side")
    return columns


def column_x(columns):
    xs = []
    position = FIRST_X
    for index, column in enumerate(columns):
        if index:
            step = COLUMN_STEP
            for other in (columns[index - 1], column):
                if other["kind"] == "g" and 0 < other["wn"] < NARROW_GATE:
                    step = NARROW_STEP
            position += step
        xs.append(round(position, 4))
    return xs


def cell_width(columns):
    span = column_x(columns)[-1] + FIRST_X
    return round(-(-round(span * 100) // round(SITE * 100)) * SITE, 2)


def tracks_closed(x):
    return [k for k in range(1, 200) if abs(k * TRACK_PITCH - x) < TRACK_REACH - EPSILON]


def on_track(x):
    return min(abs(k * TRACK_PITCH - x) for k in range(0, 200)) <= LANDING_SLIP


# ------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------
def side_reach(columns, index, width):
    """Contact Activ reach to the left and right of its column.

    A contact in the first or last column reaches to FIRST_X - 0.15 from
    the cell side, so that the pSD grown around it passes the side as far
    as a kit cell's does and merges with a neighbour's."""
    xs = column_x(columns)
    left = 0.15 if index else max(0.15, xs[0] - (FIRST_X - 0.15))
    right = 0.15
    if index == len(columns) - 1:
        right = max(0.15, width - (FIRST_X - 0.15) - xs[index])
    return left, right


def activ_boxes(columns):
    """n and p Activ as (x1, x2, top or bottom), as the painter draws it."""
    xs = column_x(columns)
    ends = terminals(columns)
    boxes = {"n": [], "p": []}
    for index, column in enumerate(columns):
        x = xs[index]
        for row in "np":
            net = column[row]
            if not net:
                continue
            edge = (N_BOTTOM + 0.30) if row == "n" else (P_TOP - 0.30)
            if column["kind"] == "c" and (net in SUPPLIES or len(ends.get(net, ())) > 1):
                reach = side_reach(columns, index, cell_width(columns))
                boxes[row].append((x - reach[0], x + reach[1], edge))
            if column["kind"] == "g":
                left = max(k for k in range(index) if columns[k]["kind"] == "c" and columns[k][row])
                right = min(k for k in range(index + 1, len(columns))
                            if columns[k]["kind"] == "c" and columns[k][row])
                width = column["w" + row]
                edge = N_BOTTOM + width if row == "n" else P_TOP - width
                boxes[row].append((min(xs[left], x - GATE_REACH), max(xs[right], x + GATE_REACH), edge))
    return boxes


def diffusion_edges(columns, reach):
    """Top of n Activ and bottom of p Activ within reach of each column."""
    xs = column_x(columns)
    boxes = activ_boxes(columns)
    n_top, p_bottom = [], []
    for x in xs:
        n_top.append(max([top for x1, x2, top in boxes["n"]
                          if x1 < x + reach - EPSILON and x2 > x - reach + EPSILON], default=0.0))
        p_bottom.append(min([bottom for x1, x2, bottom in boxes["p"]
                             if x1 < x + reach - EPSILON and x2 > x - reach + EPSILON], default=9.9))
    return n_top, p_bottom


def build(columns):
    n_top, p_bottom = diffusion_edges(columns, POLY_REACH_X)
    pad_top, pad_bottom = diffusion_edges(columns, PAD_REACH_X)
    count = len(columns)
    adjacent = defaultdict(set)

    def join(a, b):
        adjacent[a].add(b)
        adjacent[b].add(a)

    # metal1, jumpers
    for index in range(count):
        for low, high in zip(METAL_LEVELS, METAL_LEVELS[1:]):
            join(("m", index, low), ("m", index, high))
            join(("j", index, low), ("j", index, high))
        for level in METAL_LEVELS:
            join(("m", index, level), ("w", index, level))
            join(("w", index, level), ("j", index, level))
            if index + 1 < count:
                join(("m", index, level), ("m", index + 1, level))

    # gate lines
    for index, column in enumerate(columns):
        if column["kind"] != "g":
            continue
        low = N_BOTTOM + column["wn"] if column["wn"] else FREE_GATE[0]
        high = P_TOP - column["wp"] if column["wp"] else FREE_GATE[1]
        line = [level for level in LEVELS if low <= level <= high]
        for a, b in zip(line, line[1:]):
            join(("p", index, a), ("p", index, b))
        for level in line:
            adjacent[("p", index, level)]

    # horizontal poly clear of the Activ
    def poly_clear(index, level):
        return (level - GATE_HALF >= n_top[index] + POLY_DIFF - EPSILON and
                level + GATE_HALF <= p_bottom[index] - POLY_DIFF + EPSILON)

    for index in range(count - 1):
        for level in LEVELS:
            if poly_clear(index, level) and poly_clear(index + 1, level):
                join(("p", index, level), ("p", index + 1, level))

    # poly contacts
    for index in range(count):
        for level in METAL_LEVELS[1:-1]:
            if ("p", index, level) not in adjacent:
                continue
            if (level - PC_DIFF >= pad_top[index] - EPSILON and
                    level + PC_DIFF <= pad_bottom[index] + EPSILON):
                join(("m", index, level), ("v", index, level))
                join(("v", index, level), ("p", index, level))

    # pin landings on Metal2 tracks
    xs = column_x(columns)
    for index in range(count):
        if on_track(xs[index]):
            for level in METAL_LEVELS[1:-1]:
                join(("l", index, level), ("m", index, level))
    return adjacent


def terminals(columns):
    found = defaultdict(list)
    for index, column in enumerate(columns):
        if column["kind"] == "c":
            if column["n"]:
                found[column["n"]].append(("m", index, METAL_LEVELS[0]))
            if column["p"]:
                found[column["p"]].append(("m", index, METAL_LEVELS[-1]))
        elif column["kind"] == "g":
            if column["n"]:
                level = min(y for y in LEVELS if y >= N_BOTTOM + column["wn"])
                found[column["n"]].append(("p", index, level))
            if column["p"]:
                level = max(y for y in LEVELS if y <= P_TOP - column["wp"])
                found[column["p"]].append(("p", index, level))
    return found


def gate_lines(columns):
    """Whole gate lines of columns whose n and p gates are one net."""
    lines = {}
    for index, column in enumerate(columns):
        if column["kind"] == "g" and column["n"] and column["n"] == column["p"]:
            for level in LEVELS:
                if N_BOTTOM + column["wn"] <= level <= P_TOP - column["wp"]:
                    lines[("p", index, level)] = column["n"]
    return lines


def edge_pad(level):
    """A Via1 pad on a contact level sits towards the rail."""
    return level in (METAL_LEVELS[0], METAL_LEVELS[-1])


def within(level, reach, levels):
    return [other for other in levels if abs(other - level) < reach - EPSILON]


def conflicts(node):
    """Nodes that another net may not hold while this one is held."""
    kind, index, level = node
    if kind == "l":
        base = conflicts(("w", index, level))
        return base | {("l",) + other[1:] for other in base if other[0] == "w"} | {node}
    near = (index - 1, index, index + 1)
    found = set()
    if kind == "m":
        found |= {("m", i, level) for i in near}
        found |= {("w", i, level) for i in near}
        found |= {("v", i, level) for i in near}
        for other in within(level, PAD_REACH, METAL_LEVELS):
            if other != level and not edge_pad(other):
                found |= {("w", i, other) for i in near}
    elif kind == "w":
        for other in within(level, PAD_REACH, METAL_LEVELS):
            if level in (METAL_LEVELS[0], METAL_LEVELS[-1]) and other != level:
                continue
            found |= {("m", i, other) for i in near}
        for other in within(level, PAD_SPACE, METAL_LEVELS):
            if edge_pad(level) != edge_pad(other) and other != level:
                continue
            found |= {("w", i, other) for i in near}
        found |= {("v", i, level) for i in near}
    elif kind == "j":
        for other in within(level, JUMPER_REACH, METAL_LEVELS):
            found |= {("j", i, other) for i in near}
    elif kind == "v":
        found |= {("m", i, level) for i in near}
        found |= {("w", i, level) for i in near}
        for other in within(level, PC_REACH, LEVELS):
            found |= {("p", i, other) for i in near}
            found |= {("v", i, other) for i in near}
    elif kind == "p":
        for other in within(level, POLY_REACH, LEVELS):
            found |= {("p", i, other) for i in near}
        for other in within(level, PC_REACH, LEVELS):
            found |= {("v", i, other) for i in near}
    else:
        raise RouteError(f"unknown node kind '{kind}'")
    found |= {("l",) + other[1:] for other in found if other[0] == "w"}
    found.add(node)
    return found


def same_net_clash(a, b, adjacent):
    """Two nodes of one net that would stand apart closer than a rule."""
    if a == b:
        return False
    kinds = {a[0], b[0]}
    if kinds == {"j"} or kinds == {"v"}:
        return a[1] != b[1]
    if kinds <= {"w", "l"}:
        return True
    if kinds in ({"w", "m"}, {"l", "m"}):
        pad, lane = (a, b) if a[0] != "m" else (b, a)
        return (pad[1] != lane[1] and pad[2] != lane[2] and not edge_pad(pad[2])
                and abs(pad[2] - lane[2]) < PAD_REACH - EPSILON)
    if kinds == {"v", "p"}:
        contact, poly = (a, b) if a[0] == "v" else (b, a)
        if poly[1] == contact[1]:
            return False
        return poly not in adjacent.get(("p", contact[1], contact[2]), ())
    return False


# ------------------------------------------------------------------
# SAT
# ------------------------------------------------------------------
class Formula:
    def __init__(self):
        self.count = 0
        self.clauses = []

    def new(self):
        self.count += 1
        return self.count

    def add(self, clause):
        self.clauses.append(clause)

    def at_most_one(self, literals):
        for a, b in itertools.combinations(literals, 2):
            self.add([-a, -b])

    def at_most(self, literals, bound):
        """Sequential counter."""
        if bound == 0:
            for literal in literals:
                self.add([-literal])
            return
        previous = None
        for literal in literals:
            sums = [self.new() for _ in range(bound)]
            self.add([-literal, sums[0]])
            if previous:
                for k in range(bound):
                    self.add([-previous[k], sums[k]])
                for k in range(1, bound):
                    self.add([-literal, -previous[k - 1], sums[k]])
                self.add([-literal, -previous[bound - 1]])
            previous = sums

    def solve(self, solver, limit):
        if solver == "cadical":
            from pysat.solvers import Solver
            with Solver(name="cadical153", bootstrap_with=self.clauses) as engine:
                if not engine.solve():
                    return None
                return {literal for literal in engine.get_model() if literal > 0}
        text = [f"p cnf {self.count} {len(self.clauses)}"]
        text += [" ".join(map(str, clause)) + " 0" for clause in self.clauses]
        try:
            result = subprocess.run([solver, "-m", "/dev/stdin"], input="\n".join(text) + "\n",
                                    capture_output=True, text=True, timeout=limit)
        except subprocess.TimeoutExpired:
            raise RouteError(f"{solver} gave no answer in {limit} s")
        first = result.stdout.split("\n", 1)[0].strip()
        if first == "unsat":
            return None
        if first != "sat":
            raise RouteError(f"{solver} failed: {(result.stderr or result.stdout).strip()[:200]}")
        return {int(word) for word in result.stdout.split()[1:] if word.lstrip("-").isdigit()
                and int(word) > 0}


def route(columns, first=0, last=None, tracks=None, pins=(), solver="yices-sat", limit=3600,
          margin=None, around=None):
    """Exact routing of columns first..last, or None where none exists."""
    last = len(columns) - 1 if last is None else last
    if not 0 <= first < last < len(columns):
        raise RouteError(f"window {first}..{last} is outside the {len(columns)} columns")
    adjacent = build(columns)
    inside = lambda node: node[0] == "e" or first <= node[1] <= last
    found = terminals(columns)
    fixed = dict(gate_lines(columns))
    for net, nodes in found.items():
        for node in nodes:
            fixed[node] = net

    # routes outside the window stay as they are; each outside piece of a
    # net that touches the window enters next to where it was cut
    entry = defaultdict(set)
    crossing = {}
    touched = {"left": False, "right": False}
    pieces = defaultdict(list)
    for net, edges in sorted((around or {}).items()):
        graph = defaultdict(set)
        for edge in edges:
            a, b = (tuple(node) for node in edge)
            for node in (a, b):
                if not inside(node):
                    fixed[node] = net
                    touched["left" if node[1] < first else "right"] = True
                    graph[node]
            if not inside(a) and not inside(b):
                graph[a].add(b)
                graph[b].add(a)
        for node in found.get(net, ()):
            if not inside(node):
                graph[node]
        seen = set()
        for start in sorted(graph):
            if start in seen:
                continue
            piece, stack = {start}, [start]
            while stack:
                for other in graph[stack.pop()]:
                    if other not in piece:
                        piece.add(other)
                        stack.append(other)
            seen |= piece
            end = ("e", net, f"piece{len(pieces[net])}")
            for node in piece:
                if node[1] in (first - 1, last + 1) and node[0] != "l":
                    for near in adjacent[node]:
                        if inside(near) and near[0] == node[0]:
                            entry[end].add(near)
                            crossing[end, near] = node
            if entry[end]:
                pieces[net].append(end)
    free = {side: not touched[side] for side in ("left", "right")}

    # nets and their ends, leaving ones through a free window side
    ends = {}
    for net, nodes in sorted(found.items()):
        if net in SUPPLIES or len(nodes) < 2:
            continue
        own = [node for node in nodes if inside(node)] + pieces[net]
        for side, outside in (("left", lambda n: n[1] < first), ("right", lambda n: n[1] > last)):
            if free[side] and any(outside(node) for node in nodes):
                own.append(("e", net, side))
        if len(own) >= 2:
            ends[net] = own
    for pin in pins:
        if pin not in ends:
            raise RouteError(f"pin {pin} is not a routed net of the window")

    formula = Formula()
    held = {}
    allowed = {}
    for net, own in ends.items():
        span = [node[1] for node in own if node[0] != "e"]
        span += [first if node[2] == "left" else last for node in own
                 if node[0] == "e" and node[2] in ("left", "right")]
        span += [near[1] for node in own if node in entry for near in entry[node]]
        low, high = (min(span) - margin, max(span) + margin) if margin is not None else (first, last)
        nodes = {node for node in adjacent if inside(node) and low <= node[1] <= high
                 and not any(fixed.get(other, net) != net for other in conflicts(node))}
        nodes |= set(own)
        nodes |= {node for node, owner in fixed.items() if owner == net and inside(node)}
        allowed[net] = nodes
        for node in sorted(nodes, key=repr):
            held[net, node] = formula.new()
        for node in own:
            formula.add([held[net, node]])
        for node, owner in sorted(fixed.items(), key=repr):
            if owner == net and (net, node) in held:
                formula.add([held[net, node]])

    def neighbours(net, node):
        if node[0] == "e":
            if node in entry:
                return sorted((other for other in entry[node] if other in allowed[net]), key=repr)
            side = first if node[2] == "left" else last
            return sorted((other for other in allowed[net] if other[0] in "mp" and other[1] == side),
                          key=repr)
        result = sorted((other for other in adjacent[node]
                         if other in allowed[net] and "l" not in (node[0], other[0])), key=repr)
        for end in ends[net]:
            if end[0] != "e" or node[0] not in "mp":
                continue
            if end in entry:
                if node in entry[end]:
                    result.append(end)
            elif node[1] == (first if end[2] == "left" else last):
                result.append(end)
        return result

    flows = []
    for net, own in ends.items():
        nodes = sorted(allowed[net], key=repr)
        source = own[0]
        passing = defaultdict(list)
        links = {node: neighbours(net, node) for node in nodes}
        for sink in own[1:]:
            flow = {}
            for a in nodes:
                for b in links[a]:
                    if b != source and a != sink:
                        flow[a, b] = formula.new()
            entering, leaving = defaultdict(list), defaultdict(list)
            for (a, b), literal in flow.items():
                formula.add([-literal, held[net, a]])
                formula.add([-literal, held[net, b]])
                leaving[a].append(literal)
                entering[b].append(literal)
            for node in nodes:
                into, out = entering[node], leaving[node]
                if node == source:
                    formula.add(list(out))
                    formula.at_most_one(out)
                elif node == sink:
                    formula.add(list(into))
                    formula.at_most_one(into)
                elif node[0] == "e":
                    for literal in into + out:
                        formula.add([-literal])
                else:
                    formula.at_most_one(into)
                    formula.at_most_one(out)
                    for literal in into:
                        formula.add([-literal] + out)
                    for literal in out:
                        formula.add([-literal] + into)
                passing[node].extend(into)
            for (a, b), literal in flow.items():
                if (b, a) in flow:
                    formula.add([-literal, -flow[b, a]])
            flows.append((net, flow))
        for node in nodes:
            if node[0] == "l":
                formula.add([-held[net, node], held[net, ("m",) + node[1:]]])
            elif node not in own and fixed.get(node) != net:
                formula.add([-held[net, node]] + passing[node])
        if net in pins:
            formula.add([held[net, node] for node in nodes if node[0] == "l"])

    # spacing
    for net in ends:
        for node in sorted(allowed[net], key=repr):
            if node[0] == "e":
                continue
            for other in sorted(conflicts(node)):
                if other in allowed[net] and other > node and same_net_clash(node, other, adjacent):
                    formula.add([-held[net, node], -held[net, other]])
    for first_net, second_net in itertools.combinations(ends, 2):
        for node in sorted(allowed[first_net], key=repr):
            if node[0] == "e":
                continue
            for other in sorted(conflicts(node)):
                if other in allowed[second_net]:
                    formula.add([-held[first_net, node], -held[second_net, other]])

    # Metal2 tracks closed by jumpers
    if tracks is not None:
        xs = column_x(columns)
        closed = {}
        for (net, node), literal in held.items():
            if node[0] != "j":
                continue
            for track in tracks_closed(xs[node[1]]):
                closed.setdefault(track, formula.new())
                formula.add([-literal, closed[track]])
        formula.at_most([closed[k] for k in sorted(closed)], tracks)

    if solver != "cadical" and not shutil.which(solver):
        raise RouteError(f"{solver} is not on PATH")
    model = formula.solve(solver, limit)
    if model is None:
        return None
    result = defaultdict(list)
    for net, flow in flows:
        for (a, b), literal in flow.items():
            if literal not in model:
                continue
            if a[0] != "e" and b[0] != "e":
                result[net].append((a, b))
                continue
            end, node = (a, b) if a[0] == "e" else (b, a)
            if (end, node) in crossing:
                result[net].append(tuple(sorted((node, crossing[end, node]))))
    for (net, node), literal in held.items():
        if node[0] == "l" and literal in model:
            result[net].append((("m",) + node[1:], node))
    return {net: sorted(set(edges)) for net, edges in result.items()}


# ------------------------------------------------------------------
# Fewer closed tracks
# ------------------------------------------------------------------
def closed_tracks(columns, routes, first=0, last=None):
    xs = column_x(columns)
    last = len(columns) - 1 if last is None else last
    found = set()
    for edges in routes.values():
        for edge in edges:
            for node in edge:
                if node[0] == "j" and first <= node[1] <= last:
                    found |= set(tracks_closed(xs[node[1]]))
    return found


def improve(columns, routes, windows, solver="yices-sat", limit=3600, report=None):
    """Windows rerouted, the rest kept, while the closed tracks fall.

    Each window (first, last) is routed again with one track fewer than
    its own jumpers close; the result is kept where the whole cell then
    closes no more tracks than before."""
    routes = {net: [tuple(map(tuple, edge)) for edge in edges] for net, edges in routes.items()}
    best = len(closed_tracks(columns, routes))
    for first, last in windows:
        inside = closed_tracks(columns, routes, first, last)
        if not inside:
            continue
        around = {net: [edge for edge in edges if not all(first <= node[1] <= last for node in edge)]
                  for net, edges in routes.items()}
        result = route(columns, first, last, len(inside) - 1, solver=solver, limit=limit,
                       around=around)
        if result is None:
            continue
        trial = {net: list(edges) for net, edges in around.items()}
        for net, edges in result.items():
            trial.setdefault(net, []).extend(edges)
        count = len(closed_tracks(columns, trial))
        if count <= best:
            routes, best = trial, count
            if report:
                report(first, last, count)
    return routes


def sweep_windows(count, width):
    step = max(2, width // 3)
    return [(first, min(count - 1, first + width)) for first in range(0, count - 4, step)]


def random_windows(count, draws, seed):
    if count < 3:
        raise RouteError("a random window needs three columns or more")
    generator = random.Random(seed)
    windows = []
    for _ in range(draws):
        width = min(generator.choice((10, 14, 18, 22, 26, 30)), count - 1)
        first = generator.randrange(0, max(1, count - width // 2 - 1))
        windows.append((first, min(count - 1, first + width)))
    return windows


# ------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------
RAIL_HALF    = 0.22
TAP_HALF     = 0.15
CUT_HALF     = 0.08
NWELL        = (1.75, 4.17, 0.24)
HEIGHT       = 3.78
GATE_REACH   = 0.295    # gate Activ past the gate centre
ENDCAP       = 0.18
LOW_PAD      = 0.53     # Via1 pad centre on an n contact
HIGH_PAD     = 3.18     # Via1 pad centre on a p contact


def reach(edges, starts):
    """Nodes joined to any of starts by edges."""
    graph = defaultdict(set)
    for a, b in edges:
        graph[a].add(b)
        graph[b].add(a)
    seen = {node for node in starts if node in graph}
    queue = sorted(seen)
    while queue:
        node = queue.pop(0)
        for other in sorted(graph[node] - seen):
            seen.add(other)
            queue.append(other)
    return seen


def tree(edges, keep):
    """Edges of one net cut to a tree, with bare branches removed.

    A node of keep that the tree does not reach is an error, so a pin
    landing on a loop that floats free of the net (landings drops such
    a landing first) can never take the net's place.
    """
    graph = defaultdict(set)
    for a, b in edges:
        graph[a].add(b)
        graph[b].add(a)
    start = next((node for node in sorted(keep) if node in graph), None)
    if start is None:
        return []
    seen, kept, queue = {start}, set(), [start]
    while queue:
        node = queue.pop(0)
        for other in sorted(graph[node]):
            if other not in seen:
                seen.add(other)
                kept.add((node, other))
                queue.append(other)
    missed = sorted(node for node in keep if node in graph and node not in seen)
    if missed:
        raise RouteError(f"route does not join {[list(node) for node in missed]} to the rest of its net")
    while True:
        degree = defaultdict(int)
        for a, b in kept:
            degree[a] += 1
            degree[b] += 1
        bare = {node for node, count in degree.items() if count == 1 and node not in keep}
        if not bare:
            return sorted(kept)
        kept = {(a, b) for a, b in kept if a not in bare and b not in bare}


def paint(columns, routes):
    """Shapes (layer, x1, y1, x2, y2) in um of the placement and its routes."""
    xs = column_x(columns)
    width = cell_width(columns)
    adjacent = build(columns)
    ends = terminals(columns)
    shapes = []

    owner = [None]

    def rect(layer, x1, y1, x2, y2):
        shapes.append((layer, round(x1, 4), round(y1, 4), round(x2, 4), round(y2, 4), owner[0]))

    # rails, taps, well
    owner[0] = "VSS"
    rect("metal1", 0, -RAIL_HALF, width, RAIL_HALF)
    owner[0] = "VDD"
    rect("metal1", 0, HEIGHT - RAIL_HALF, width, HEIGHT + RAIL_HALF)
    owner[0] = None
    rect("psd", 0, -TAP_HALF, width, TAP_HALF)
    rect("nsd", 0, HEIGHT - TAP_HALF, width, HEIGHT + TAP_HALF)
    tap = SITE / 2
    while tap < width:
        rect("psc", tap - CUT_HALF, -CUT_HALF, tap + CUT_HALF, CUT_HALF)
        rect("nsc", tap - CUT_HALF, HEIGHT - CUT_HALF, tap + CUT_HALF, HEIGHT + CUT_HALF)
        tap += SITE
    rect("nwell", -NWELL[2], NWELL[0], width + NWELL[2], NWELL[1])

    # devices
    boxes = activ_boxes(columns)
    for x1, x2, top in boxes["n"]:
        rect("ndiff", x1, N_BOTTOM, x2, top)
    for x1, x2, bottom in boxes["p"]:
        rect("pdiff", x1, bottom, x2, P_TOP)
    for index, column in enumerate(columns):
        x = xs[index]
        for row in "np":
            net = column[row]
            if not net:
                continue
            single = net not in SUPPLIES and len(ends.get(net, ())) < 2
            owner[0] = net
            if column["kind"] == "c" and not single:
                low = N_BOTTOM if row == "n" else P_TOP - 0.30
                rect("ndc" if row == "n" else "pdc", x - CUT_HALF, low + 0.07, x + CUT_HALF, low + 0.23)
                rect("metal1", x - 0.13, low + 0.07, x + 0.13, low + 0.23)
                if net == "VSS":
                    rect("metal1", x - CUT_HALF, 0, x + CUT_HALF, low + 0.23)
                if net == "VDD":
                    rect("metal1", x - CUT_HALF, low + 0.07, x + CUT_HALF, HEIGHT)
            if column["kind"] == "g":
                gate = column["w" + row]
                if row == "n":
                    rect("poly", x - GATE_HALF, N_BOTTOM - ENDCAP, x + GATE_HALF, N_BOTTOM + gate + ENDCAP)
                else:
                    rect("poly", x - GATE_HALF, P_TOP - gate - ENDCAP, x + GATE_HALF, P_TOP + ENDCAP)
                    if column["n"] == net:
                        rect("poly", x - GATE_HALF, N_BOTTOM - ENDCAP, x + GATE_HALF, P_TOP + ENDCAP)

    # routes
    def run(layer, a, b):
        half = {"metal1": 0.08, "metal2": 0.10, "poly": GATE_HALF}[layer]
        x1, x2 = sorted((xs[a[1]], xs[b[1]]))
        y1, y2 = sorted((a[2], b[2]))
        rect(layer, x1 - half, y1 - half, x2 + half, y2 + half)

    for net, edges in sorted(routes.items()):
        owner[0] = net
        keep = set(ends.get(net, ())) | {node for edge in edges for node in edge if node[0] == "l"}
        edges = tree([(tuple(a), tuple(b)) for a, b in edges], keep)
        nodes = {node for edge in edges for node in edge}

        # same-net neighbours merge, so no notch is left between them
        for node in sorted(nodes):
            for other in adjacent[node]:
                if other in nodes and other[0] == node[0] and node[0] in "mpj" and other > node:
                    edges.append((node, other))
        lines = defaultdict(list)
        for node in nodes:
            if node[0] == "p" and columns[node[1]]["kind"] == "g":
                lines[node[1]].append(node[2])
        for index, levels in lines.items():
            levels.sort()
            for low, high in zip(levels, levels[1:]):
                if high - low < 0.45:
                    edges.append((("p", index, low), ("p", index, high)))
        risers = defaultdict(list)
        for a, b in edges:
            if a[0] == b[0] == "m" and a[1] == b[1]:
                risers[a[1]].append(sorted((a[2], b[2])))
        for index, spans in risers.items():
            for low, high in spans:
                for other_low, other_high in risers.get(index + 1, ()):
                    bottom, top = max(low, other_low), min(high, other_high)
                    if top > bottom:
                        rect("metal1", xs[index], bottom - 0.08, xs[index + 1], top + 0.08)

        # a Via1 pad beside a lane of its own net is joined to it
        for kind, index, level in nodes:
            if kind not in "wl" or level in (METAL_LEVELS[0], METAL_LEVELS[-1]):
                continue
            for other in nodes:
                if (other[0] == "m" and other[1] == index and other[2] != level
                        and abs(other[2] - level) < PAD_REACH - EPSILON):
                    rect("metal1", xs[index] - 0.145, min(level, other[2]),
                         xs[index] + 0.145, max(level, other[2]))

        for a, b in edges:
            kinds = {a[0], b[0]}
            if kinds == {"m"}:
                run("metal1", a, b)
            elif kinds == {"p"}:
                run("poly", a, b)
            elif kinds == {"j"}:
                run("metal2", a, b)
        for kind, index, level in sorted(nodes):
            x = xs[index]
            if kind == "v":
                rect("poly", x - 0.15, level - 0.15, x + 0.15, level + 0.15)
                rect("pc", x - CUT_HALF, level - CUT_HALF, x + CUT_HALF, level + CUT_HALF)
                rect("metal1", x - 0.13, level - CUT_HALF, x + 0.13, level + CUT_HALF)
            elif kind in "wl":
                centre = {METAL_LEVELS[0]: LOW_PAD, METAL_LEVELS[-1]: HIGH_PAD}.get(level, level)
                half_x, half_y = (0.16, 0.13) if edge_pad(level) else (0.145, 0.105)
                rect("metal1", x - half_x, centre - half_y, x + half_x, centre + half_y)

                # the notch between the pad and a riser of its own net next to it
                for a, b in edges:
                    if a[0] != "m" or b[0] != "m" or a[1] != b[1] or abs(a[1] - index) != 1:
                        continue
                    if level not in (a[2], b[2]) or edge_pad(level):
                        continue
                    near = xs[a[1]]
                    upward = max(a[2], b[2]) > level
                    low, high = (centre, centre + half_y) if upward else (centre - half_y, centre)
                    rect("metal1", min(x, near), low, max(x, near), high)
                if centre != level:
                    rect("metal1", x - 0.08, min(level, centre), x + 0.08, max(level, centre))
                if kind == "w":
                    rect("via1", x - 0.10, centre - 0.10, x + 0.10, centre + 0.10)
                    rect("metal2", x - 0.10, centre - 0.145, x + 0.10, centre + 0.145)
                    if centre != level:
                        rect("metal2", x - 0.10, min(level, centre) - 0.10,
                             x + 0.10, max(level, centre) + 0.10)
    return shapes, width


def union_area(rects):
    xs = sorted({r[0] for r in rects} | {r[2] for r in rects})
    ys = sorted({r[1] for r in rects} | {r[3] for r in rects})
    area = 0.0
    for x1, x2 in zip(xs, xs[1:]):
        for y1, y2 in zip(ys, ys[1:]):
            if any(r[0] <= x1 and x2 <= r[2] and r[1] <= y1 and y2 <= r[3] for r in rects):
                area += (x2 - x1) * (y2 - y1)
    return area


def metal1_islands(shapes):
    """Metal1 shapes of each net grouped into touching islands."""
    by_net = defaultdict(list)
    for shape in shapes:
        if shape[0] == "metal1" and shape[5]:
            by_net[shape[5]].append(shape[1:5])
    islands = []
    for net, rects in by_net.items():
        parent = list(range(len(rects)))

        def find(k):
            while parent[k] != k:
                parent[k] = parent[parent[k]]
                k = parent[k]
            return k

        for a, b in itertools.combinations(range(len(rects)), 2):
            ra, rb = rects[a], rects[b]
            if ra[0] <= rb[2] and rb[0] <= ra[2] and ra[1] <= rb[3] and rb[1] <= ra[3]:
                parent[find(a)] = find(b)
        groups = defaultdict(list)
        for k in range(len(rects)):
            groups[find(k)].append(rects[k])
        islands += [(net, group) for group in groups.values()]
    return islands


MIN_METAL1_AREA = 0.09  # M1.d


def owners(columns, routes):
    """Nets that hold each node, by their routes and terminals."""
    held = defaultdict(set)
    for net, edges in routes.items():
        for edge in edges:
            for node in edge:
                held[tuple(node)].add(net)
    for net, nodes in terminals(columns).items():
        for node in nodes:
            held[node].add(net)
    return held


def grow(columns, routes):
    """Routes with Metal1 stubs added where an island is under M1.d."""
    routes = {net: [tuple(map(tuple, edge)) for edge in edges] for net, edges in routes.items()}
    adjacent = build(columns)
    xs = column_x(columns)
    for _ in range(200):
        shapes, _ = paint(columns, routes)
        small = [(net, rects) for net, rects in metal1_islands(shapes)
                 if net not in SUPPLIES and union_area(rects) < MIN_METAL1_AREA - EPSILON]
        if not small:
            return routes
        net, rects = small[0]
        held = owners(columns, routes)
        mine = [node for node, owners in held.items() if net in owners and node[0] == "m"
                and any(r[0] <= xs[node[1]] <= r[2] and r[1] <= node[2] <= r[3] for r in rects)]
        grown = False
        for node in sorted(mine):
            for other in sorted(adjacent[node]):
                if other[0] != "m" or other[2] != node[2] or other in held:
                    continue
                if any(owners - {net} for near in conflicts(other) for owners in [held.get(near, set())]):
                    continue
                routes.setdefault(net, []).append((node, other))
                grown = True
                break
            if grown:
                break
        if not grown:
            raise RouteError(f"Metal1 of {net} near x = {rects[0][0]} is under M1.d and cannot grow")
    raise RouteError("Metal1 growth did not settle")


def landings(columns, routes, pins):
    """A pin landing for each pin net, on a lane of its own."""
    adjacent = build(columns)
    ends = terminals(columns)
    found = {}
    for pin in pins:
        # a landing on a loop that floats free of the net is dropped
        edges = [tuple(map(tuple, edge)) for edge in routes.get(pin, ())]
        joined = reach([edge for edge in edges if "l" not in (edge[0][0], edge[1][0])], ends.get(pin, ()))
        routes[pin] = [edge for edge in edges
                       if not any(node[0] == "l" and ("m",) + node[1:] not in joined for node in edge)]
        held = owners(columns, routes)
        chosen = [node for edge in routes[pin] for node in edge if node[0] == "l"]
        for node in sorted(held):
            if chosen:
                break
            if node[0] != "m" or pin not in held[node] or ("l",) + node[1:] not in adjacent:
                continue
            pad = ("l",) + node[1:]
            if not any(held.get(near, set()) - {pin} for near in conflicts(pad)):
                chosen = [pad]
        if not chosen:
            raise RouteError(f"pin {pin} has no room for a landing on a Metal2 track")
        found[pin] = chosen[0]
        routes.setdefault(pin, []).append((("m",) + chosen[0][1:], chosen[0]))
    return found


def print_shapes(columns, routes, pins):
    """Width, shapes and labels in nm for draw_cell.tcl."""
    for net, edges in routes.items():
        for edge in edges:
            for node in edge:
                if node[0] not in "mpvwjl" or not 0 <= node[1] < len(columns):
                    raise RouteError(f"route of {net} has a node {list(node)} outside the grid")
    found = landings(columns, routes, pins)
    routes = grow(columns, routes)
    shapes, width = paint(columns, routes)
    nm = lambda value: int(round(value * 1000))
    print(f"width {nm(width)} height {nm(HEIGHT)}")
    for shape in shapes:
        print("shape", shape[0], *map(nm, shape[1:5]))
    print("label VSS metal1", 0, nm(-RAIL_HALF), nm(width), nm(RAIL_HALF), 1)
    print("label VDD metal1", 0, nm(HEIGHT - RAIL_HALF), nm(width), nm(HEIGHT + RAIL_HALF), 1)
    xs = column_x(columns)
    for pin, (kind, index, level) in sorted(found.items()):
        centre = {METAL_LEVELS[0]: LOW_PAD, METAL_LEVELS[-1]: HIGH_PAD}.get(level, level)
        print("label", pin, "metal1", nm(xs[index] - 0.145), nm(centre - 0.105),
              nm(xs[index] + 0.145), nm(centre + 0.105), 1)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
def node_text(text):
    parts = text.split(":")
    if len(parts) != 3 or len(parts[0]) != 1 or parts[0] not in "mpvwjl":
        raise RouteError(f"node '{text}' is not KIND:COLUMN:LEVEL")
    try:
        return (parts[0], int(parts[1]), float(parts[2]))
    except ValueError:
        raise RouteError(f"node '{text}' is not KIND:COLUMN:LEVEL")


def main(argv):
    parser = argparse.ArgumentParser(prog="route.py")
    commands = parser.add_subparsers(dest="command", required=True)
    clash = commands.add_parser("clash", help="whether two nets may hold two nodes")
    clash.add_argument("first")
    clash.add_argument("second")
    solve = commands.add_parser("solve", help="route a column window")
    solve.add_argument("placement")
    solve.add_argument("--first", type=int, default=0)
    solve.add_argument("--last", type=int)
    solve.add_argument("--tracks", type=int)
    solve.add_argument("--pins", default="")
    solve.add_argument("--limit", type=int, default=3600)
    solve.add_argument("--margin", type=int)
    solve.add_argument("--around", help="routes kept outside the window")
    solve.add_argument("--solver", default="yices-sat")
    solve.add_argument("--out")
    drawing = commands.add_parser("shapes", help="shapes and labels of a routed placement, in nm")
    drawing.add_argument("placement")
    drawing.add_argument("routes")
    drawing.add_argument("--pins", required=True)
    better = commands.add_parser("improve", help="reroute windows to close fewer tracks")
    better.add_argument("placement")
    better.add_argument("routes")
    better.add_argument("--sweep", type=int, help="windows of this many columns, in turn")
    better.add_argument("--random", type=int, help="this many windows drawn with --seed")
    better.add_argument("--seed", type=int, default=1)
    better.add_argument("--solver", default="yices-sat")
    better.add_argument("--limit", type=int, default=3600)
    better.add_argument("--out", required=True)
    closed = commands.add_parser("tracks", help="Metal2 tracks closed by a jumper at x")
    closed.add_argument("x", type=float)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "clash":
            first, second = node_text(arguments.first), node_text(arguments.second)
            print("clash" if second in conflicts(first) else "clear")
            return 0
        if arguments.command == "tracks":
            print(" ".join(str(k) for k in tracks_closed(arguments.x)))
            return 0
        columns = read_placement(arguments.placement)
        if arguments.command in ("shapes", "improve"):
            try:
                with open(arguments.routes) as handle:
                    routes = {net: [[tuple(node) for node in edge] for edge in edges]
                              for net, edges in json.load(handle).items()}
            except (OSError, ValueError, TypeError) as error:
                raise RouteError(f"{arguments.routes}: {error}")
        if arguments.command == "improve":
            if (arguments.sweep is None) == (arguments.random is None):
                raise RouteError("give exactly one of --sweep and --random")
            if arguments.sweep is not None:
                if arguments.sweep < 2:
                    raise RouteError("--sweep needs windows of two columns or more")
                windows = sweep_windows(len(columns), arguments.sweep)
            else:
                windows = random_windows(len(columns), arguments.random, arguments.seed)
            before = len(closed_tracks(columns, routes))
            report = lambda first, last, count: print(f"window {first}..{last}: {count} tracks closed")
            routes = improve(columns, routes, windows, arguments.solver, arguments.limit, report)
            print(f"{before} tracks closed before, {len(closed_tracks(columns, routes))} after")
            with open(arguments.out, "w") as handle:
                handle.write("{\n" + ",\n".join(json.dumps(net) + ": " + json.dumps(sorted(set(edges)))
                                                for net, edges in sorted(routes.items()) if edges)
                             + "\n}\n")
            return 0
        if arguments.command == "shapes":
            print_shapes(columns, routes, [pin for pin in arguments.pins.split(",") if pin])
            return 0
        pins = [pin for pin in arguments.pins.split(",") if pin]
        around = None
        if arguments.around:
            try:
                with open(arguments.around) as handle:
                    around = json.load(handle)
            except (OSError, ValueError) as error:
                raise RouteError(f"{arguments.around}: {error}")
        result = route(columns, arguments.first, arguments.last, arguments.tracks, pins,
                       solver=arguments.solver, limit=arguments.limit, margin=arguments.margin,
                       around=around)
        if result is not None and around:
            outside = lambda node: not arguments.first <= node[1] <= (arguments.last or len(columns))
            for net, edges in around.items():
                kept = {tuple(map(tuple, edge)) for edge in edges
                        if any(outside(node) for node in edge)}
                result[net] = sorted(set(result.get(net, [])) | kept)
        if result is None:
            print("unroutable")
            return 2
        pads = {node for edges in result.values() for edge in edges for node in edge if node[0] == "w"}
        print(f"routed {len(result)} nets, {len(pads) // 2} jumpers, width {cell_width(columns)} um")
        if arguments.out:
            with open(arguments.out, "w") as handle:
                handle.write("{\n" + ",\n".join(json.dumps(net) + ": " + json.dumps(edges)
                                                for net, edges in sorted(result.items())) + "\n}\n")
        return 0
    except RouteError as error:
        print(f"route.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
