import argparse
import sys

from kutsizer.blocks import REGISTRY
from kutsizer.kit import KitError, load_kit
from kutsizer.spice import SpiceError

STEPS = ("tables", "size", "views", "layout", "proof", "matching")


def step_tables(kit, args):
    from kutsizer import tables
    tables.build(kit, corners=args.corner or None)


def step_size(kit, args):
    from kutsizer import sizing
    from kutsizer.blocks.channel import summary
    sizes = sizing.run(kit, REGISTRY)
    print("\n".join(summary(sizes)))


def step_views(kit, args):
    from kutsizer import views
    views.run(kit, REGISTRY)


def step_layout(kit, args):
    from kutsizer.layout import cells
    cells.run(kit, REGISTRY)


def step_proof(kit, args):
    from kutsizer import proof
    result = proof.run(kit, REGISTRY, half_width=args.half_width)
    if result["failed"]:
        raise proof.ProofError("the proof failed: " + "; ".join(result["failed"]))


def step_matching(kit, args):
    from kutsizer import matching
    matching.run(kit)


HANDLERS = {
    "tables": step_tables,
    "size": step_size,
    "views": step_views,
    "layout": step_layout,
    "proof": step_proof,
    "matching": step_matching,
}


def parser():
    top = argparse.ArgumentParser(prog="kutsizer", description="sizing tool for single-ion counting front ends")
    commands = top.add_subparsers(dest="command", required=True)
    for step in STEPS:
        command = commands.add_parser(step)
        command.add_argument("--kit", required=True)
        if step == "tables":
            command.add_argument("--corner", action="append", help="only this corner (repeatable)")
        if step == "proof":
            command.add_argument("--half-width", help="root of the half-width copy (default build/KIT/half_width)")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        kit = load_kit(args.kit)
        HANDLERS[args.command](kit, args)
    except (KitError, SpiceError, ValueError) as error:
        print(f"kutsizer {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
