"""The eucrest command: build a kit's cells from the specification, or draw one primitive."""
import argparse
import math
import sys

from eucrest import library


class UsageError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    # argparse prints the whole usage block before its message; we keep every error to one line
    def error(self, message):
        raise UsageError(message)


def parse_params(items):
    params = {}
    for item in items:
        key, equals, text = item.partition("=")
        if not equals or not key:
            raise UsageError(f"parameter {item!r} is not key=value")
        if key in params:
            raise UsageError(f"parameter {key} is given twice")
        value = library.value(text)
        if isinstance(value, float) and not math.isfinite(value):
            raise UsageError(f"parameter {key}={text} is not a finite number")
        params[key] = value
    return params


def parser():
    top = Parser(prog="eucrest", description="Draw the converter's cells and primitives from a kit's rules.")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    build = commands.add_parser("build", help="build every cell of the specification for one kit")
    build.add_argument("--kit", required=True)
    build.add_argument("--spec", required=True)
    build.add_argument("--out", help="output folder (default build/KIT)")
    build.add_argument("--cell", action="append", help="build only this cell (repeatable)")

    prim = commands.add_parser("prim", help="draw one primitive")
    prim.add_argument("name")
    prim.add_argument("--kit", required=True)
    prim.add_argument("--out", help="output folder (default build/KIT)")
    prim.add_argument("params", nargs="*", metavar="key=value")
    return top


def parse(argv):
    # key=value items that follow an option are left over by argparse, which does not
    # mix positionals and options, so prim picks them up from the leftovers
    args, extra = parser().parse_known_args(argv)
    unknown = [item for item in extra if args.command != "prim" or item.startswith("-")]
    if unknown:
        raise UsageError(f"unrecognized arguments: {' '.join(unknown)}")
    if args.command == "prim":
        args.params = args.params + extra
    return args


def run(args):
    out = args.out or f"build/{args.kit}"
    if args.command == "build":
        return library.build(args.kit, args.spec, out, cells=args.cell)
    params = parse_params(args.params)
    try:
        return library.prim(args.name, args.kit, params, out)
    except TypeError as error:
        # a parameter the primitive does not take, or a value of the wrong type
        given = " ".join(f"{key}={value!r}" for key, value in params.items())
        raise UsageError(f"{args.name}: bad parameters {given} ({error})") from None


def main(argv=None):
    try:
        args = parse(argv)
        written = run(args)
    except ValueError as error:
        message = " ".join(str(error).split())
        print(f"eucrest: error: {message}", file=sys.stderr)
        return 2

    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
