# ============================================================================
# drc_count.py  count the violations in a KLayout DRC report
# ============================================================================

import sys
import xml.etree.ElementTree as ElementTree


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: drc_count.py REPORT.xml")
    try:
        root = ElementTree.parse(sys.argv[1]).getroot()
    except (OSError, ElementTree.ParseError) as error:
        sys.exit("klayout drc: cannot read %s: %s" % (sys.argv[1], error))
    if root.find("categories") is None:
        sys.exit("klayout drc: %s lists no rules, so the deck did not run" % sys.argv[1])
    counts = {}
    for item in root.iter("item"):
        rule = item.findtext("category", "?").strip("'")
        counts[rule] = counts.get(rule, 0) + 1
    for rule, count in sorted(counts.items()):
        print("klayout drc: %d x %s" % (count, rule))
    total = sum(counts.values())
    print("klayout drc: %d errors" % total)
    sys.exit(1 if total else 0)


main()
