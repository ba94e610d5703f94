import re
import sys
from pathlib import Path

from .measure import MeasurementError

OUTPUTS = ("outp", "outn")
LUMP = 10e-12  # m2, far above any finger's own junction (about 1.4 pm2)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MeasurementError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def share_junctions(text):
    """The extracted array with each output's lumped junction replaced by the finger's own
    share: as and ps go to 0, so the kit computes both junctions of that device from w and
    ng, as it already does for every other finger whose terminals are one net."""
    lines = text.splitlines()
    found = {net: 0 for net in OUTPUTS}
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or "sg13_lv_pmos" not in fields:
            continue
        drain, source = fields[1].lower(), fields[3].lower()
        params = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        for side, net in (("as", source), ("ad", drain)):
            if net in OUTPUTS and side in params and value(params[side]) > LUMP:
                found[net] += 1
                lines[number] = re.sub(r"\b(as|ps)=\S+", lambda m: f"{m.group(1)}=0", line)
                break
    if found != {net: 1 for net in OUTPUTS}:
        raise MeasurementError(f"expected one lumped junction on each output, found {found}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m boxsteer.junctions EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        text = Path(argv[0]).read_text()
        Path(argv[1]).parent.mkdir(parents=True, exist_ok=True)
        Path(argv[1]).write_text(share_junctions(text))
    except (OSError, ValueError) as error:
        print(f"boxsteer.junctions: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
