import re
import sys

NAMES = ("setup_slack_ns", "hold_slack_ns", "route_drc", "antenna_nets", "cells", "cell_area_um2")


def read(path):
    text = open(path).read()
    figures = {}
    for name in NAMES:
        found = re.findall(rf"^{name} = (-?[0-9.]+)$", text, re.MULTILINE)
        if len(found) != 1:
            sys.exit(f"{path}: {name} printed {len(found)} times")
        figures[name] = float(found[0])
    return figures


def main(slow_log, fast_log):
    corners = {"slow": read(slow_log), "fast": read(fast_log)}
    for name in ("route_drc", "antenna_nets", "cells"):
        if corners["slow"][name] != corners["fast"][name]:
            sys.exit(f"{name} differs between the corners' runs")

    for corner, figures in corners.items():
        print(f"{corner}_setup_slack_ns = {figures['setup_slack_ns']:.3f}")
        print(f"{corner}_hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    slow = corners["slow"]
    print(f"cells = {int(slow['cells'])}")
    print(f"cell_area_um2 = {slow['cell_area_um2']:.1f}")
    print(f"violations = {int(slow['route_drc'] + slow['antenna_nets'])}")
    worst = min(min(f["setup_slack_ns"], f["hold_slack_ns"]) for f in corners.values())
    print(f"worst_slack_ns = {worst:.3f}")


if __name__ == "__main__":
    main(*sys.argv[1:])
