import sys

from ovaltank import cli


def main(argv=None):
    return cli.main(["layout", *(sys.argv[1:] if argv is None else argv)])


if __name__ == "__main__":
    sys.exit(main())
