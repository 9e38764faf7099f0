"""Port figures with and without the secondary pair, as an RST table"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from prolinea.runs import RunError, finite, last_match, rst_table  # noqa: E402

# Figure, run folder under the output, bench, and the log that prints it
FIGURES = [
    ("OIP3 (dBm)", "", "twotone", "oip3_dbm"),
    ("OP1dB (dBm)", "_compression", "compression", "op1db_dbm"),
    ("Gain (dB)", "", "upconv", "gain_db"),
]


def figure(folder, bench, corner, name):
    """The figure that one run's post-processing printed."""
    runs = sorted((folder / "spec" / bench).glob(f"{corner}_hl_1.0*"))
    if len(runs) != 1:
        raise RunError(f"{folder}/spec/{bench}: {len(runs)} runs at {corner}, hl=1, expected one")
    log = runs[0] / "post.log"
    if not log.is_file():
        raise RunError(f"{log}: no such log")
    return finite(last_match(rf"^{name} = (\S+)$", log.read_text(), log), log)


def table(out, corners):
    rows = []
    for corner in corners:
        for heading, suffix, bench, name in FIGURES:
            with_pair = figure(out / f"with{suffix}", bench, corner, name)
            grounded = figure(out / f"grounded{suffix}", bench, corner, name)
            rows.append([corner, heading, f"{with_pair:+.2f}", f"{grounded:+.2f}",
                         f"{with_pair - grounded:+.2f}"])
    return rst_table(["Corner", "Figure", "With the secondary pair", "Secondary gate grounded",
                      "Difference"], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="output folder of scripts/ds_benefit")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--out", dest="table", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        text = table(args.out, args.corners.split(","))
    except RunError as error:
        print(f"ds-benefit: {error}", file=sys.stderr)
        return 1
    args.table.write_text(text + "\n")
    print(f"ds-benefit: table written to {args.table}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
