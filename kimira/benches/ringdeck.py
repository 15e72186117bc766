"""Twin ring deck from the mirror ring's"""

import argparse
import sys
from pathlib import Path

MIRROR = "kimira__ring_mfa"
TWIN = "kimira__ring_fa"
SOURCE = "benches/ring_mfa.sp"
TARGET = "benches/ring_fa.sp"
# The structure's name appears in the title line and on the instance line
USES = 2


def twin(text):
    """Return the twin's deck, which differs from the mirror's only in the structure's name."""
    if TWIN in text:
        raise ValueError(f"the mirror ring's deck already names {TWIN}")
    count = text.count(MIRROR)
    if count != USES:
        raise ValueError(f"the mirror ring's deck names {MIRROR} {count} times, not {USES}")
    return text.replace(MIRROR, TWIN)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kimira.benches.ringdeck")
    parser.add_argument("--source", default=SOURCE)
    parser.add_argument("--target", default=TARGET)
    parser.add_argument("--check", action="store_true", help="fail if the target is not the source's twin")
    args = parser.parse_args(argv)
    try:
        wanted = twin(Path(args.source).read_text())

        # Compare or write the twin's deck
        if args.check:
            target = Path(args.target)
            if not target.is_file() or target.read_text() != wanted:
                raise ValueError(f"{target} is not the twin of {args.source}; run python -m kimira.benches.ringdeck")
            print(f"ringdeck: {args.target} is the twin of {args.source}")
        else:
            Path(args.target).write_text(wanted)
            print(f"ringdeck: wrote {args.target} from {args.source}")
    except (OSError, ValueError) as error:
        print(f"ringdeck failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
