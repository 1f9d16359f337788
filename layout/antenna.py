import argparse
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter

# The deck writes its rules in this order, so a report without the last one is from a run that
# stopped early.
LAST_RULE = "Ant.i"


class ReportError(Exception):
    pass


def violations(path, top):
    """{rule: number of violations} from a KLayout report database of the kit's antenna deck."""
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")
    except ElementTree.ParseError as error:
        raise ReportError(f"{path} is not a report database: {error}")
    if root.tag != "report-database":
        raise ReportError(f"{path} is not a report database")
    if root.findtext("top-cell") != top:
        raise ReportError(f"{path} reports on {root.findtext('top-cell')!r}, not {top!r}")
    rules = [category.findtext("name") for category in root.iterfind("categories/category")]
    if LAST_RULE not in rules:
        raise ReportError(f"{path} lacks the rule {LAST_RULE}, so the deck did not finish")
    counts = Counter({rule: 0 for rule in rules})
    for item in root.iterfind("items/item"):
        counts[item.findtext("category", "").strip("'")] += int(item.findtext("multiplicity") or 1)
    return counts


def main():
    parser = argparse.ArgumentParser(description="Count the violations in an antenna report.")
    parser.add_argument("report")
    parser.add_argument("--top", required=True, help="cell that the report must be on")
    args = parser.parse_args()
    try:
        counts = violations(args.report, args.top)
    except ReportError as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 1
    failed = {rule: count for rule, count in counts.items() if count}
    for rule, count in sorted(failed.items()):
        print(f"{rule}: {count}")
    print(f"{sum(failed.values())} violations of {len(counts)} antenna rules in {args.top}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
