import sys


def main(argv=None):
    # no check is built yet, so every run is one that could not run
    print("igneous-lint: no check is built yet (grid, wells, access and balance "
          "stand in signoff/pending)", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
