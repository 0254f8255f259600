# ----------------------------------------------------------------------------
# __main__.py   lynkor command line
# ----------------------------------------------------------------------------

import sys

from lynkor import size


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in ("size",):
        print("usage: lynkor size TARGETS [--output SIZES] [--include INCLUDE]", file=sys.stderr)
        return 2
    return size.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
