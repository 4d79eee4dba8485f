import argparse
import itertools
import sys

from scadiv import kit
from scadiv.geometry.plan import (CENTROID_LIMIT, GROUPS, MOMENT_LIMIT, Finding, Plan, check_congruence, check_guard,
                                  check_neighbours, check_plan, check_ring, classify, compare_centroids,
                                  compare_moments, moments, place)
from scadiv.geometry.reading import Drawn, GeometryError, feed_points
from scadiv.geometry.returns import RETURN_LIMIT_PCT, estimate_returns, read_sizing, return_error, sensitivity


def check(gds, floorplan, sizing_path, pdk_root=None, feed=None):
    """Report lines and findings of the whole check; with feed, a layout that holds the mirror, the returns are
    estimated from the VSS pins of its top cell."""
    try:
        table = kit.layers(pdk_root=pdk_root)
        wires = kit.interconnect(pdk_root=pdk_root)
    except kit.KitError as error:
        raise GeometryError(str(error)) from error
    plan = Plan.read(floorplan)
    record, input_current, segment_ohms = read_sizing(sizing_path)
    drawn = Drawn(gds, table)
    feeds = feed_points(feed, table) if feed else None

    lines, findings = [f"geometry of {gds} against {floorplan}"], []
    nets, found = classify(drawn)
    findings += found
    counts = {group: sum(unit.group == group for unit in drawn.units) for group in GROUPS + ("D",)}
    lines.append(f"units       A {counts['A']}, B {counts['B']}, R {counts['R']}, dummies {counts['D']}; "
                 f"{len(drawn.segments)} segments")

    found = check_congruence(drawn)
    findings += found
    lines.append(f"windows     {len(found)} emitter windows or segment bodies unlike the others")

    taken, found = place(drawn, plan)
    findings += found
    held, found = check_ring(drawn, plan, taken)
    findings += found
    ring_sites = sum(plan.ring(site) for site in itertools.product(range(plan.rows), range(plan.columns)))
    lines.append(f"ring        {held} of {ring_sites} ring sites hold a dummy with C, B and E on VSS")
    count, found = check_neighbours(drawn, plan, taken)
    findings += found
    lines.append(f"neighbours  {count} active units, {len(found)} missing neighbours")
    found = check_plan(drawn, plan, taken)
    findings += found
    lines.append(f"plan        {len(plan.units)} planned units, {len(found)} differences")

    points = {group: [point for unit in drawn.units if unit.group == group for point in unit.centres()]
              for group in GROUPS}
    if all(points.values()):
        (distance, pair), found = compare_centroids(points, "centroids")
        findings += found
        lines.append(f"centroids   largest distance {1000 * distance:.2f} nm, {pair} (limit {1000 * CENTROID_LIMIT:.0f} nm)")
        (difference, what), found = compare_moments(points, "A", "moments")
        findings += found
        lines.append(f"moments     largest difference {100 * difference:.3f} %, {what} (limit {100 * MOMENT_LIMIT:g} %)")
    else:
        findings.append(Finding("moments", "a group has no emitter window, so no centroid or moment is compared"))

    row = {group: [segment.centre for segment in drawn.segments if segment.group == group] for group in ("A", "B")}
    if all(row.values()):
        (distance, pair), found = compare_centroids(row, "row")
        findings += found
        scale = moments(row["A"])[1][0]
        (difference, what), found = compare_moments(row, "A", "row", scale=scale)
        findings += found
        lines.append(f"row         A and B segments: centroids {1000 * distance:.2f} nm apart, second moments "
                     f"{100 * difference:.3f} % apart ({what})")
    else:
        findings.append(Finding("row", "A or B has no degeneration segment"))

    if "A" in nets and "B" in nets and "R" in nets and all(row.values()):
        currents = {"A": input_current / 2, "B": input_current / 2, "R": input_current}
        voltages, nodes = estimate_returns(drawn, nets, wires.sheet, {name: ohms for name, (_, _, ohms) in
                                                                      wires.via.items()}, currents, segment_ohms, feeds)
        corner, error, finding = return_error(voltages, sensitivity(record), {"A": "EA", "B": "EB"})
        if feeds:
            where = ", ".join(f"({point.x:.3f}, {point.y:.3f}) on Metal{level}" for level, point in feeds)
            lines.append(f"feed        VSS from the top cell of {feed} at {where}")
        pins = "the VSS pins" if feeds is None else "the fed VSS"
        lines.append(f"returns     A {1000 * voltages['A']:.4f} mV, B {1000 * voltages['B']:.4f} mV above {pins} "
                     f"({nodes} nodes); A - B = {1e6 * (voltages['A'] - voltages['B']):.2f} uV, D {error:+.4f} % at "
                     f"{corner} (limit {RETURN_LIMIT_PCT:g} %)")
        findings += [finding] if finding else []
    else:
        findings.append(Finding("returns", "the groups or their segments can't be told apart, so no return is estimated"))

    found = check_guard(drawn)
    findings += found
    lines.append("guard       " + ("closed on p+ active and on Metal1" if not found else f"{len(found)} findings"))
    return lines, findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m scadiv.geometry",
                                     description="geometry check of the mirror's GDS against its floorplan")
    parser.add_argument("gds")
    parser.add_argument("floorplan")
    parser.add_argument("sizing")
    parser.add_argument("--feed", help="a layout that holds the mirror, whose top cell's VSS pins feed it")
    arguments = parser.parse_args(argv)
    try:
        lines, findings = check(arguments.gds, arguments.floorplan, arguments.sizing, feed=arguments.feed)
    except GeometryError as error:
        print(f"geometry: can't check: {error}", file=sys.stderr)
        print("GEOMETRY FAIL (the check could not run)")
        return 2
    print("\n".join(lines))
    for finding in findings:
        print(f"FAIL {finding}")
    print("GEOMETRY PASS" if not findings else f"GEOMETRY FAIL ({len(findings)} findings)")
    return 1 if findings else 0
