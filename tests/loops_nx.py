#!/usr/bin/env python3
# positive feedback loops of a gorgeloops.tcl graph listing, found with networkx
import argparse
import itertools
import re
import sys

import networkx

KINDS = {"control", "channel", "diode", "resistive"}


def fail(message):
    sys.exit(f"loops_nx.py: {message}")


def read_graph(handle, name):
    graph = networkx.DiGraph()
    for number, raw in enumerate(handle, 1):
        try:
            line = raw.decode("utf-8").strip()
        except UnicodeDecodeError:
            fail(f"{name}:{number}: unreadable line")
        if not line:
            continue
        words = line.split()
        devices = [word.partition(":") for word in words[4:]]
        if (len(words) < 5 or words[0] != "edge" or not re.fullmatch("[0-9]+", words[3])
                or any(kind not in KINDS or not device for kind, _, device in devices)):
            fail(f"{name}:{number}: unreadable line: {line}")
        source, target, weight = words[1], words[2], int(words[3])
        if not graph.has_edge(source, target):
            graph.add_edge(source, target, weights={})
        kinds = graph[source][target]["weights"].setdefault(weight, set())
        kinds.update(kind for kind, _, _ in devices)
    return graph


def positive_loops(graph, limit):
    # components whose edges all have weight 0 hold no positive loop
    kept = networkx.DiGraph()
    for component in networkx.strongly_connected_components(graph):
        inner = graph.subgraph(component)
        if any(a != b and max(data["weights"]) > 0 for a, b, data in inner.edges(data=True)):
            kept.add_edges_from(inner.edges(data=True))

    count = 0
    loops = []
    for cycle in networkx.simple_cycles(kept):
        if len(cycle) < 2:
            continue
        edges = [kept[a][b]["weights"] for a, b in zip(cycle, cycle[1:] + cycle[:1])]
        for weights in itertools.product(*(sorted(edge) for edge in edges)):
            count += 1
            if count > limit:
                fail(f"more than {limit} loops")
            total = sum(weights)
            if total < 2 or total % 2:
                continue

            # a two-node loop with no control device is a conduction path
            if len(cycle) == 2 and not any("control" in edge[w] for edge, w in zip(edges, weights)):
                continue

            first = cycle.index(min(cycle))
            loops.append((" ".join(cycle[first:] + cycle[:first]), total))
    return sorted(loops)


def main():
    parser = argparse.ArgumentParser(description="positive feedback loops of a graph listing")
    parser.add_argument("graph", nargs="?", default="-")
    parser.add_argument("--max-loops", type=int, default=100000)
    args = parser.parse_args()

    if args.graph == "-":
        graph = read_graph(sys.stdin.buffer, "stdin")
    else:
        try:
            with open(args.graph, "rb") as handle:
                graph = read_graph(handle, args.graph)
        except OSError as error:
            fail(f"{args.graph}: {error.strerror}")

    loops = positive_loops(graph, args.max_loops)
    for number, (nodes, weight) in enumerate(loops, 1):
        print(f"loop {number} weight {weight}: {nodes}")
    print(f"positive_loops = {len(loops)}")


if __name__ == "__main__":
    main()
